# fourcap, four capacitor structures and a receiver branch with hand-known C_comp parts
kit = "ihp-sg13g2"
cell = "fourcap"
netlist = "tests/cases/fourcap.spi"
globals = []

[ports]
vss = "core_ground"
vdd = "core_power"
iovss = "pad_ground"
iovdd = "pad_power"
p2c = "receiver"
c2p = "data"
c2p_en = "enable"
pad = "pad"

[[model]]
name = "fourcap_io"
model_type = "I/O"
enable = "active_high"

[corner.typ]
process = "tt"
res = "typ"
pad_supply = 3.3
core_supply = 1.2
temp = 25

[corner.min]
process = "ss"
res = "wcs"
pad_supply = 3.0
core_supply = 1.08
temp = 125

[corner.max]
process = "ff"
res = "bcs"
pad_supply = 3.6
core_supply = 1.32
temp = -40

[structures]
pullup = "xpullup"
pulldown = "xpulldown"
power_clamp = "xpower_clamp"
gnd_clamp = "xgnd_clamp"
