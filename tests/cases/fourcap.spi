* fourcap: four capacitor structures, a switch driver and a receiver branch with hand-known C_comp parts

* one capacitor from the pad to a rail in each structure
.subckt fourcap_pullup pad rail
cpart pad rail 0.1p
.ends fourcap_pullup

.subckt fourcap_pulldown pad rail
cpart pad rail 0.2p
.ends fourcap_pulldown

.subckt fourcap_power_clamp pad rail
cpart pad rail 0.3p
.ends fourcap_power_clamp

.subckt fourcap_gnd_clamp pad rail
cpart pad rail 0.4p
.ends fourcap_gnd_clamp

* receiver input, a series resistor into a node held by both rails
.subckt fourcap_receiver pad supply ground
rinput pad inner 1k
csupply inner supply 0.5p
cground inner ground 0.6p
.ends fourcap_receiver

* driver leg with its capacitor one level down, for a structure path of depth two
.subckt fourcap_leg pad rail
xcap pad rail fourcap_pulldown
.ends fourcap_leg

.subckt fourcap vss vdd iovss iovdd p2c c2p c2p_en pad

* switch controls against the core rails
.model fourcap_switch sw vt=0.5 vh=0.05 ron=0.01 roff=1e9

* pulldown, 500 ohm to iovss with enable high and data low
rpulldown pad pulldown_mid 500
spulldown_enable pulldown_mid pulldown_low c2p_en vss fourcap_switch
spulldown_data pulldown_low iovss vdd c2p fourcap_switch

* pullup, 250 ohm to iovdd with enable high and data high
rpullup pad pullup_mid 250
spullup_enable pullup_mid pullup_high c2p_en vss fourcap_switch
spullup_data pullup_high iovdd c2p vss fourcap_switch

* clamps
.model fourcap_gnd_diode d is=1e-5 n=20 xti=0 eg=0
.model fourcap_power_diode d is=2e-5 n=18 xti=0 eg=0
dgnd_clamp iovss pad fourcap_gnd_diode
dpower_clamp pad iovdd fourcap_power_diode
rleak pad iovss 1meg

* capacitor structures
xpullup pad iovdd fourcap_pullup
xpulldown pad iovss fourcap_pulldown
xpower_clamp pad iovdd fourcap_power_clamp
xgnd_clamp pad iovss fourcap_gnd_clamp

* receiver
xreceiver pad iovdd iovss fourcap_receiver
ereceiver p2c vss pad iovss 1

.ends fourcap

* fourcap with its pulldown capacitor one level down in xdriver, and a second user of the
* same leg subcircuit on the pad (xtwin) and one off the pad (xspare)
.subckt fourdeep vss vdd iovss iovdd p2c c2p c2p_en pad

.model fourdeep_switch sw vt=0.5 vh=0.05 ron=0.01 roff=1e9
rpulldown pad pulldown_mid 500
spulldown_enable pulldown_mid pulldown_low c2p_en vss fourdeep_switch
spulldown_data pulldown_low iovss vdd c2p fourdeep_switch
rpullup pad pullup_mid 250
spullup_enable pullup_mid pullup_high c2p_en vss fourdeep_switch
spullup_data pullup_high iovdd c2p vss fourdeep_switch

.model fourdeep_gnd_diode d is=1e-5 n=20 xti=0 eg=0
.model fourdeep_power_diode d is=2e-5 n=18 xti=0 eg=0
dgnd_clamp iovss pad fourdeep_gnd_diode
dpower_clamp pad iovdd fourdeep_power_diode
rleak pad iovss 1meg

xpullup pad iovdd fourcap_pullup
xdriver pad iovss fourcap_leg
xpower_clamp pad iovdd fourcap_power_clamp
xgnd_clamp pad iovss fourcap_gnd_clamp

* twin on the pad to the pad supply, spare off the pad
xtwin pad iovdd fourcap_leg
xspare spare iovss fourcap_leg
rspare spare iovss 1k

ereceiver p2c vss pad iovss 1

.ends fourdeep
