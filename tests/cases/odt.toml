# odt, receiver with on-die termination on a 1.8 V pad supply
kit = "ihp-sg13g2"
cell = "odt"
netlist = "tests/cases/odt.spi"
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
name = "odt_io"
model_type = "I/O"
enable = "active_high"

[corner.typ]
process = "tt"
res = "typ"
pad_supply = 1.8
core_supply = 1.2
temp = 25

[corner.min]
process = "ss"
res = "wcs"
pad_supply = 1.8
core_supply = 1.08
temp = 125

[corner.max]
process = "ff"
res = "bcs"
pad_supply = 1.8
core_supply = 1.32
temp = -40
