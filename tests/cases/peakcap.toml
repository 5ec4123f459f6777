# peakcap, a pad whose capacitance has a narrow peak at 1.32 V
kit = "ihp-sg13g2"
cell = "peakcap"
netlist = "tests/cases/peakcap.spi"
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
name = "peakcap_io"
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

# quick-bench load, 100 ohm to half the pad supply
[[verify_load]]
name = "r100_half"
r = 100
v_share = 0.5
quick = true

[structures]
pullup = "xpullup"
pulldown = "xpulldown"
power_clamp = "xpower_clamp"
gnd_clamp = "xgnd_clamp"
