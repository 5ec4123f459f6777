# wedge-ibis user guide

wedge-ibis characterises one I/O pad at three kit corners, one for each IBIS column, and writes one `.ibs` file. You describe the pad in a TOML file under `pads/`. The tool renders one ngspice deck for each column from `decks/characterise.sp`, runs the decks in parallel, and builds the tables from their results.

## Pad description

| Key | Meaning |
| --- | --- |
| `kit` | kit name (`ihp-sg13g2`) |
| `cell`, `netlist` | subcircuit name and the SPICE file that holds it; `$PDK_ROOT` is expanded |
| `globals` | kit nets tied to a port ahead of the netlist in every deck (IHP: `sub!` to `iovss`) |
| `[ports]` | the role of every subcircuit port |
| `[[model]]` | IBIS model name, `model_type`, `enable` polarity, and the levels of static ports |
| `[corner.typ]`, `[corner.min]`, `[corner.max]` | process, `res` corner, pad supply, core supply and temperature of each column |

| Role | Port |
| --- | --- |
| `pad` | the pad itself |
| `data`, `enable` | core-side driver inputs, driven between 0 V and the core supply |
| `receiver` | core-side receiver output, left open |
| `pad_power`, `pad_ground` | pad supply and ground |
| `core_power`, `core_ground` | core supply and ground |
| `static` | a control held at a level that the model gives (`core`, `pad_supply` or `ground`) |
| `open` | not connected |

An unknown key, a missing key, an unknown kit, a port that the subcircuit lacks and a subcircuit port without a role are errors that name the file and, where there is one, the line.

The IHP columns are these kit corners.

| Column | Process | Resistors | Pad supply | Core supply | Temperature |
| --- | --- | --- | --- | --- | --- |
| typ | tt | typ | 3.3 V | 1.2 V | 25 °C |
| min | ss | wcs | 3.0 V | 1.08 V | 125 °C |
| max | ff | bcs | 3.6 V | 1.32 V | −40 °C |

## Characterisation

Each column runs in one ngspice process with `set num_threads=1` and count limits only (itl1, itl2, itl4, gminsteps, srcsteps). The pad sits behind a fixture resistor, 0.1 mΩ for the sweeps and 50 Ω for the ramps.

| Analysis | State | Result |
| --- | --- | --- |
| DC sweep of the pad, −4.2 V to 7.2 V in 10 mV steps | driver off, low, high | `off.txt`, `low.txt`, `high.txt` |
| AC at 10 MHz at Vpad 0, VDD/2 and VDD | driver off | C_comp at three biases |
| transient, data edge at 1 ns | rising into 50 Ω to ground, falling into 50 Ω to the pad supply | `rise.txt`, `fall.txt` |

The sweep runs from VDDmin − 2·VDDmax to 2·VDDmax, so that every column covers the shared voltage axis of the tables after it is resampled with its own supply.

The kit's dantenna and dpantenna diode models stop ngspice 45's transient near zero bias: the time step falls to its minimum, or the run stalls at one time point. The transient therefore runs with gmin = 3 µS, while the DC and AC analyses keep the default. With `tests/cases/tran_gmin_trial.sp` at typ, the 20 % to 80 % slope into 50 Ω to ground moved by 0.6 % between gmin = 1 µS and 3 µS, and the same deck at ss and 125 °C did not finish at 1 µS.

## Extraction

| Table | Method |
| --- | --- |
| [Pulldown] | driver-low current minus driver-off current, against Vpad |
| [Pullup] | driver-high current minus driver-off current, against Vtable = VDD − Vpad with each column's own VDD |
| [GND Clamp] | the driver-off sweep below the split, zero above, against Vpad |
| [POWER Clamp] | the driver-off sweep above the split, zero below, against Vtable |

The shared axis runs from −VDDmax to 2·VDDmax. The clamp split is the zero-current point of the driver-off sweep between 0 V and VDD. Where the current does not change sign there, the split is the point of least current, and where it changes sign more than once the build stops and names the column. The sign is only read where the current exceeds 1 nA, because ngspice resolves branch currents to about 1 pA. Each clamp table ends in two rows of exactly zero current, and the two clamp tables add up to the single sweep at every swept voltage. The build checks that sum against every column's sweep.

Table points are placed one at a time where linear interpolation misses the swept curve most, until every swept voltage is within 1 % (or 2 µA) or the table holds 100 points. A table that still misses the 5 % (or 10 µA) limit stops the build.

C_comp is the mean AC capacitance over the swing, taken from the three biases by Simpson's rule. In the extraction report of `wedge-ibis build pads/sg13g2_iopadinout4ma.toml`, the IHP pad's capacitance at VDD/2 is 12 % to 15 % under the mean of its values at 0 V and VDD, so a plain mean of the three biases would overstate it.

[Ramp] gives 0.6 of the swing over the 20 % to 80 % time of each edge into 50 Ω.

## Kit notes

The IHP pad's ESD diodes (dantenna, dpantenna) use a kit model made for reverse bias. The kit's notes say that its forward bipolar effect is not modelled. The clamp tables match that model, so read the clamp currents above a few milliamperes as an estimate of the kit model only. The `.ibs` notes say the same.

## Playback and verification

`wedge-ibis play` writes one subcircuit for each model and column, with ports `pad vdd vss ku kd`. The pullup and pulldown are B sources scaled by the voltages on `ku` and `kd`, the clamps are B sources of their tables, and C_comp is a capacitor from the pad to `vss`. ngspice's `pwl()` extrapolates linearly past the ends of a table, and the clamp tables' zero rows keep that extrapolation at zero.

`wedge-ibis verify --bench quick` runs the transistor pad and the playback in two ngspice processes for each column. A transistor-side failure is an error. A playback that cannot be read or simulated prints every figure as 1,000,000 %, so that a broken model fails its rows and never looks like a crash. The figures are compared at 1,140 voltages halfway between the sweep points.

| Figure | Compared | Limit |
| --- | --- | --- |
| iv_err_pct | pulldown and pullup currents (driven minus off), worst over the axis | 5 %, or 10 µA where the current is smaller |
| clamp_err_pct | driver-off pad current where both clamp tables are defined | 5 %, or 10 µA |
| ccomp_err_pct | mean capacitance over 11 biases from 0 V to VDD | 5 % |

A current error is reported as 100·|ΔI| / max(|I|, 200 µA), so that 5 % stands for 5 % of the current or 10 µA, whichever is larger.

## Sign-off

`signoff run signoff/ihp_sg13g2.toml` runs the quick bench at typ, min and max on the kit's own netlist and device models, through `target/release/wedge-ibis verify --signoff`, and plants the faults in `tests/faults/`. Its last line decides, and only `SIGNOFF PASS` is signed off. Open items stand in `signoff/pending`, and no accuracy row may stand there.
