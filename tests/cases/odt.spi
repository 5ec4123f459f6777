* odt: pad with on-die termination, 3887 ohm to the pad supply and 4241 ohm to ground

.subckt odt vss vdd iovss iovdd p2c c2p c2p_en pad

* switch controls against the core rails
.model odt_switch sw vt=0.5 vh=0.05 ron=0.01 roff=1e12

* driver, 40 ohm each way
rpulldown pad pulldown_mid 40
spulldown_enable pulldown_mid pulldown_low c2p_en vss odt_switch
spulldown_data pulldown_low iovss vdd c2p odt_switch
rpullup pad pullup_mid 40
spullup_enable pullup_mid pullup_high c2p_en vss odt_switch
spullup_data pullup_high iovdd c2p vss odt_switch

* termination divider
rterm_power pad iovdd 3887
rterm_ground pad iovss 4241

cpad pad iovss 2p

ereceiver p2c vss pad iovss 1

.ends odt
