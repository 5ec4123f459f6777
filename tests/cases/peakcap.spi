* peakcap: a pad whose capacitance has a narrow peak, with a hand-known charge from 0 V to VDD

* ngspice's behavioural capacitor (C = 'expression') is written by its capacitance, and its
* current C(V) dV/dt keeps no charge. Here the charge Q(V) is the voltage of a B source across
* 1 pF, whose current a CCCS copies from the pad to the rail, so that the charge is a state of
* the integration and AC sees dQ/dV.
.subckt peakcap_charge pad rail
bcharge charge rail v = 1e12*(0.4p*v(pad,rail) + 0.09p*tanh((v(pad,rail)-1.32)/0.03))
vcharge charge store 0
ccharge store rail 1p
fcharge pad rail vcharge 1
.ends peakcap_charge

.subckt peakcap_pullup pad rail
cpart pad rail 0.1p
.ends peakcap_pullup

.subckt peakcap_pulldown pad rail
cpart pad rail 0.2p
.ends peakcap_pulldown

.subckt peakcap_power_clamp pad rail
cpart pad rail 0.3p
.ends peakcap_power_clamp

.subckt peakcap vss vdd iovss iovdd p2c c2p c2p_en pad

* switch controls against the core rails
.model peakcap_switch sw vt=0.5 vh=0.05 ron=0.01 roff=1e9

* pulldown, 500 ohm to iovss with enable high and data low
rpulldown pad pulldown_mid 500
spulldown_enable pulldown_mid pulldown_low c2p_en vss peakcap_switch
spulldown_data pulldown_low iovss vdd c2p peakcap_switch

* pullup, 250 ohm to iovdd with enable high and data high
rpullup pad pullup_mid 250
spullup_enable pullup_mid pullup_high c2p_en vss peakcap_switch
spullup_data pullup_high iovdd c2p vss peakcap_switch

* clamps and leakage
.model peakcap_gnd_diode d is=1e-5 n=20 xti=0 eg=0
.model peakcap_power_diode d is=2e-5 n=18 xti=0 eg=0
dgnd_clamp iovss pad peakcap_gnd_diode
dpower_clamp pad iovdd peakcap_power_diode
rleak pad iovss 1meg

* capacitor structures: 0.1, 0.2 and 0.3 pF, and 0.4 pF with a peak of 3 pF at 1.32 V
xpullup pad iovdd peakcap_pullup
xpulldown pad iovss peakcap_pulldown
xpower_clamp pad iovdd peakcap_power_clamp
xgnd_clamp pad iovss peakcap_charge

* receiver, an ideal buffer of the pad
ereceiver p2c vss pad iovss 1

.ends peakcap
