* nosub: pad that instantiates a subcircuit no file defines, so ngspice stops

.subckt nosub vss vdd iovss iovdd p2c c2p c2p_en pad
xdriver pad c2p c2p_en iovss iovdd nosub_missing_driver
rleak pad iovss 1meg
ereceiver p2c vss pad iovss 1
.ends nosub
