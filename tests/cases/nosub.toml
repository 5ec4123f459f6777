# nosub, a pad whose netlist ngspice cannot elaborate
kit = "ihp-sg13g2"
cell = "nosub"
netlist = "tests/cases/nosub.spi"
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
name = "nosub_io"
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

# rdpad's tran bench timing: ngspice stops on this netlist before any transient runs
[verify]
ramp_time = { typ = 5.756e-11, min = 5.754e-11, max = 5.754e-11 }
drive = { typ = 6.600e-3, min = 6.000e-3, max = 7.199e-3 }
r_linear = { typ = 500.3, min = 500.0, max = 501.2 }
