# rdpad, resistor and diode pad with hand-known tables
kit = "ihp-sg13g2"
cell = "rdpad"
netlist = "tests/cases/rdpad.spi"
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
name = "rdpad_io"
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

# The tran bench's step and windows, read from the model that `wedge-ibis build
# tests/cases/rdpad.toml` writes.
[verify]
# faster of the rising and falling [Ramp] dt; the step is a fiftieth of it
ramp_time = { typ = 5.756e-11, min = 5.754e-11, max = 5.754e-11 }
# [Pulldown] current at the column's pad supply
drive = { typ = 6.600e-3, min = 6.000e-3, max = 7.199e-3 }
# the weaker of [Pulldown] and [Pullup] as a resistance, 0.1 V from its rail (the 500 ohm pulldown)
r_linear = { typ = 500.3, min = 500.0, max = 501.2 }

# quick-bench load, 100 ohm to half the pad supply
[[verify_load]]
name = "r100_half"
r = 100
v_share = 0.5
quick = true
