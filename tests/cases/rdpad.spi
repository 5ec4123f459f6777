* rdpad: resistor, diode and switch pad with hand-known tables

.subckt rdpad vss vdd iovss iovdd p2c c2p c2p_en pad

* switch controls against the core rails
.model rdpad_switch sw vt=0.5 vh=0.05 ron=0.01 roff=1e9

* pulldown, 500 ohm to iovss with enable high and data low
rpulldown pad pulldown_mid 500
spulldown_enable pulldown_mid pulldown_low c2p_en vss rdpad_switch
spulldown_data pulldown_low iovss vdd c2p rdpad_switch

* pullup, 250 ohm to iovdd with enable high and data high
rpullup pad pullup_mid 250
spullup_enable pullup_mid pullup_high c2p_en vss rdpad_switch
spullup_data pullup_high iovdd c2p vss rdpad_switch

* clamps without temperature scaling of IS, so only kT/q moves with the corner
.model rdpad_gnd_diode d is=1e-5 n=20 xti=0 eg=0
.model rdpad_power_diode d is=2e-5 n=18 xti=0 eg=0
dgnd_clamp iovss pad rdpad_gnd_diode
dpower_clamp pad iovdd rdpad_power_diode
rleak pad iovss 1meg

* pad capacitance
cpad pad iovss 1p

* receiver, an ideal buffer of the pad
ereceiver p2c vss pad iovss 1

.ends rdpad
