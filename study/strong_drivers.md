# Strong-driver playback study

This report compares the playbacks of `wedge-ibis verify --playback` on four pads, on the fixed loads of each pad description and on each model's own fixtures. Its tables were made from the tran bench reports by `study/summarise.py`, and the residual table by `study/residual.py`; `study/run.sh` repeats the whole study.

## Runs

| What | Command | Code |
| --- | --- | --- |
| builds | `wedge-ibis build pads/PAD.toml --jobs 2`, the four pads at once on eight cores | f352018 |
| capacitive copies | `python3 study/capacitive.py FOLDER pads/sg13g2_iopadinout16ma.toml pads/sg13g2_iopadinout30ma.toml`, then `wedge-ibis build` on each copy | 47b4037, whose changes after f352018 touch only the playback and the [Notes] |
| tran bench, nodes, surface, nodes+slope, surface+slope | `wedge-ibis verify pads/PAD.toml --bench tran --ibs build/candidates/STEM.ibs --playback P --reuse --jobs 2` (GPIO `--jobs 4`) | 6e9c273 |
| tran bench, nodes+gate | the same with `--playback nodes+gate` | 4dc932e |
| fit residual | `python3 study/residual.py build/candidates/*.ibs` | 4dc932e |

The playbacks:

| `--playback` | Adds to Ku(t) and Kd(t) |
| --- | --- |
| nodes | leftover current on node voltages every VDD/16 (the playback before this study) |
| surface | the leftover through each fixture's own pad voltage, made monotone and pooled where fixtures meet or cross |
| nodes+slope | as nodes, and a capacitance c(t) times the pad's slope, fitted beside Ku and Kd |
| surface+slope | as surface, with the slope term |
| nodes+gate | as nodes, and for each device a coupling times its gate state (the pad voltage less a 25 ps lag of it), fitted beside Ku and Kd with the sign of a slowing device |

Capacitive fixtures add 1 kΩ to VDD/2 with 2 pF and with 8 pF to the fourteen resistive ones, so that the fit sees a falling pad that stays high while the drivers switch (design review finding 23).

## Worst figures, typ / min / max

| Run | Loads: delay (%) | Loads: 20-80 % (%) | Fixtures: delay (%) | Fixtures: 20-80 % (%) | Largest voltage error (% of swing) |
| --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadInOut4mA, nodes | 0.5 / 0.3 / 0.7 | 4.2 / 2.7 / 3.3 | 0.5 / 0.3 / 0.7 | 4.4 / 2.9 / 4.2 | 2.7 |
| sg13g2_IOPadInOut4mA, surface | 0.4 / 0.3 / 0.6 | 2.6 / 1.4 / 3.5 | 0.6 / 0.3 / 1.2 | 4.4 / 4.0 / 6.9 | 4.3 |
| sg13g2_IOPadInOut4mA, nodes+slope | 0.5 / 0.3 / 0.7 | 3.5 / 1.9 / 3.3 | 0.5 / 0.3 / 0.7 | 3.9 / 2.0 / 3.6 | 2.4 |
| sg13g2_IOPadInOut4mA, surface+slope | 0.4 / 0.3 / 0.6 | 2.1 / 1.3 / 2.9 | 0.6 / 0.3 / 1.2 | 4.2 / 3.2 / 6.6 | 4.3 |
| sg13g2_IOPadInOut4mA, nodes+gate | 0.5 / 0.3 / 0.7 | 3.8 / 1.9 / 3.3 | 0.5 / 0.3 / 0.7 | 4.2 / 2.1 / 3.7 | 2.4 |
| sg13g2_IOPadInOut16mA, nodes | 1.9 / 1.7 / 3.2 | 15.2 / 12.2 / 15.9 | 2.4 / 1.4 / 2.6 | 25.4 / 19.1 / 28.8 | 12.8 |
| sg13g2_IOPadInOut16mA, surface | 1.6 / 1.2 / 3.2 | 10.2 / 9.1 / 18.8 | 2.7 / 2.2 / 2.7 | 19.3 / 23.4 / 21.4 | 16.9 |
| sg13g2_IOPadInOut16mA, nodes+slope | 1.9 / 1.0 / 3.2 | 8.1 / 3.4 / 8.7 | 0.6 / 0.4 / 0.7 | 5.4 / 4.6 / 6.1 | 2.9 |
| sg13g2_IOPadInOut16mA, surface+slope | 1.8 / 0.9 / 3.2 | 6.8 / 3.3 / 7.3 | 0.6 / 0.6 / 0.8 | 6.6 / 3.2 / 5.7 | 3.1 |
| sg13g2_IOPadInOut16mA, nodes+gate | 1.5 / 0.9 / 3.2 | 6.8 / 3.5 / 6.5 | 0.5 / 0.4 / 0.7 | 8.3 / 6.5 / 7.5 | 3.1 |
| sg13g2_IOPadInOut30mA, nodes | 3.8 / 2.4 / 3.6 | 10.1 / 15.5 / 11.7 | 4.4 / 3.5 / 4.2 | 33.8 / 29.0 / 31.6 | 16.6 |
| sg13g2_IOPadInOut30mA, surface | 3.8 / 1.8 / 3.6 | 19.3 / 12.6 / 17.2 | 3.8 / 3.2 / 3.6 | 23.3 / 21.2 / 31.1 | 15.4 |
| sg13g2_IOPadInOut30mA, nodes+slope | 8.3 / 5.6 / 7.2 | 7.1 / 8.1 / 8.6 | 0.6 / 0.5 / 0.5 | 6.1 / 5.7 / 4.8 | 11.2 |
| sg13g2_IOPadInOut30mA, surface+slope | 8.1 / 5.6 / 6.9 | 6.6 / 6.7 / 8.7 | 0.8 / 0.7 / 0.6 | 5.3 / 5.8 / 5.1 | 11.0 |
| sg13g2_IOPadInOut30mA, nodes+gate | 6.3 / 5.3 / 5.7 | 6.3 / 7.8 / 7.9 | 0.5 / 0.5 / 0.4 | 8.5 / 8.1 / 6.2 | 9.6 |
| sky130_fd_io__top_gpiov2, nodes | 5.7 / 3.2 / 1.8 | 14.9 / 16.4 / 10.7 | 1.0 / 3.3 / 4.1 | 4.2 / 12.0 / 22.3 | 7.3 |
| sky130_fd_io__top_gpiov2, surface | 5.7 / 3.5 / 1.9 | 14.8 / 15.9 / 10.6 | 2.0 / 3.2 / 2.7 | 4.3 / 8.3 / 5.7 | 7.2 |
| sky130_fd_io__top_gpiov2, nodes+slope | 5.7 / 3.9 / 1.8 | 15.2 / 16.6 / 10.9 | 1.0 / 3.5 / 2.6 | 2.9 / 12.4 / 21.2 | 7.3 |
| sky130_fd_io__top_gpiov2, surface+slope | 5.7 / 3.7 / 2.0 | 15.0 / 16.1 / 10.8 | 2.0 / 4.4 / 2.7 | 4.0 / 8.4 / 4.2 | 7.2 |
| sky130_fd_io__top_gpiov2, nodes+gate | 5.7 / 4.1 / 2.4 | 15.1 / 16.5 / 10.8 | 1.1 / 3.6 / 2.5 | 2.9 / 12.4 / 7.1 | 7.3 |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | 1.9 / 1.7 / 3.2 | 15.6 / 12.4 / 15.9 | 2.4 / 1.3 / 2.6 | 25.7 / 19.2 / 29.0 | 12.9 |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | 1.4 / 1.0 / 2.6 | 7.9 / 4.4 / 8.0 | 0.8 / 0.7 / 0.9 | 5.4 / 4.6 / 5.8 | 3.7 |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | 0.9 / 1.0 / 2.6 | 6.6 / 4.1 / 6.8 | 0.9 / 0.6 / 1.1 | 6.2 / 4.1 / 6.4 | 4.0 |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | 1.0 / 0.7 / 2.6 | 6.9 / 3.9 / 6.3 | 0.7 / 0.6 / 0.8 | 8.4 / 6.3 / 6.9 | 3.2 |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | 2.4 / 2.4 / 3.6 | 10.1 / 15.0 / 13.3 | 4.4 / 3.5 / 4.2 | 33.8 / 29.0 / 31.6 | 16.8 |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | 3.1 / 1.8 / 2.1 | 7.7 / 8.8 / 5.1 | 1.2 / 1.0 / 1.3 | 6.1 / 8.3 / 6.3 | 4.8 |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | 1.8 / 1.3 / 1.3 | 7.9 / 8.7 / 6.1 | 1.5 / 0.9 / 0.8 | 6.7 / 8.7 / 5.1 | 4.6 |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | 3.1 / 1.0 / 1.8 | 6.6 / 8.4 / 5.0 | 0.8 / 0.6 / 0.9 | 8.1 / 8.7 / 8.7 | 4.6 |

The limits are 5 % (delay, or 2 ps) and 5 % (20 % to 80 %). On the 4 mA pad, nodes, nodes+slope and nodes+gate meet every limit; no playback meets them on the 16 mA, 30 mA or GPIO pad. Of the three that keep the 4 mA pad, nodes+gate leaves the least worst figure over loads and fixtures on each of the other three pads (16 mA 8.29 % against 8.66 % with nodes+slope, 30 mA 8.49 % against 8.60 %, GPIO 16.46 % against 21.18 %), so it is the written models' playback. The fixture surface on its own misses the 4 mA pad's own fixtures (6.9 % at max) and does not reproduce the strong pads' fixtures (19 % to 31 %): at one instant their driven currents are not a function of time and pad voltage alone. Capacitive fixtures bring the 30 mA pad's delays into c10p and rc22_15p within 3.1 % but leave its 20 % to 80 % misses, so the pad descriptions keep the fourteen resistive fixtures.

## Fit residual of the representations

rms / worst residual current (mA) of the fixtures' driven currents over the times where the pad moves. (b) is fitted as the playback fits it; (c) and (d) are unconstrained in sign, where the nodes+gate playback keeps only couplings that slow their device.

| Model | Column | Edge | Times | (a) Ku, Kd | (b) slope term | (c) gate state, best tau | (d) gate state, coupling per time |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| sg13g2_io_4ma | typ | rising | 204 | 0.071 / 0.246 | 0.070 / 0.246 | 0.068 / 0.228 (25 ps) | 0.059 / 0.212 (400 ps) |
| sg13g2_io_4ma | typ | falling | 136 | 0.123 / 0.352 | 0.120 / 0.352 | 0.115 / 0.289 (25 ps) | 0.097 / 0.246 (25 ps) |
| sg13g2_io_4ma | min | rising | 258 | 0.038 / 0.143 | 0.038 / 0.143 | 0.036 / 0.124 (25 ps) | 0.032 / 0.129 (25 ps) |
| sg13g2_io_4ma | min | falling | 182 | 0.070 / 0.185 | 0.069 / 0.185 | 0.062 / 0.148 (25 ps) | 0.057 / 0.140 (25 ps) |
| sg13g2_io_4ma | max | rising | 150 | 0.128 / 0.413 | 0.124 / 0.413 | 0.122 / 0.366 (25 ps) | 0.093 / 0.293 (400 ps) |
| sg13g2_io_4ma | max | falling | 87 | 0.215 / 0.686 | 0.208 / 0.686 | 0.208 / 0.530 (25 ps) | 0.160 / 0.431 (400 ps) |
| sg13g2_io_16ma | typ | rising | 250 | 0.289 / 1.051 | 0.271 / 1.045 | 0.255 / 0.838 (25 ps) | 0.195 / 0.548 (25 ps) |
| sg13g2_io_16ma | typ | falling | 221 | 0.700 / 1.640 | 0.426 / 1.085 | 0.480 / 1.158 (100 ps) | 0.366 / 0.894 (100 ps) |
| sg13g2_io_16ma | min | rising | 260 | 0.173 / 0.593 | 0.159 / 0.565 | 0.146 / 0.414 (25 ps) | 0.130 / 0.334 (25 ps) |
| sg13g2_io_16ma | min | falling | 230 | 0.377 / 0.967 | 0.252 / 0.692 | 0.260 / 0.616 (100 ps) | 0.217 / 0.489 (100 ps) |
| sg13g2_io_16ma | max | rising | 202 | 0.449 / 1.653 | 0.428 / 1.682 | 0.411 / 1.412 (25 ps) | 0.257 / 0.832 (25 ps) |
| sg13g2_io_16ma | max | falling | 192 | 1.105 / 2.699 | 0.638 / 2.034 | 0.770 / 1.766 (100 ps) | 0.551 / 1.405 (50 ps) |
| sg13g2_io_30ma | typ | rising | 354 | 0.520 / 1.818 | 0.479 / 1.835 | 0.439 / 1.405 (25 ps) | 0.236 / 0.829 (25 ps) |
| sg13g2_io_30ma | typ | falling | 329 | 1.270 / 3.343 | 0.625 / 2.432 | 0.837 / 2.193 (400 ps) | 0.529 / 1.592 (100 ps) |
| sg13g2_io_30ma | min | rising | 324 | 0.342 / 1.151 | 0.300 / 1.113 | 0.264 / 0.779 (25 ps) | 0.191 / 0.517 (25 ps) |
| sg13g2_io_30ma | min | falling | 298 | 0.769 / 1.936 | 0.438 / 1.263 | 0.505 / 1.232 (400 ps) | 0.346 / 0.908 (200 ps) |
| sg13g2_io_30ma | max | rising | 288 | 0.741 / 2.471 | 0.673 / 2.522 | 0.660 / 2.160 (25 ps) | 0.295 / 1.108 (25 ps) |
| sg13g2_io_30ma | max | falling | 274 | 1.776 / 4.845 | 0.916 / 3.636 | 1.177 / 3.219 (400 ps) | 0.660 / 2.630 (50 ps) |
| gpiov2_strong | typ | rising | 358 | 0.557 / 2.228 | 0.547 / 2.228 | 0.459 / 1.871 (25 ps) | 0.218 / 0.907 (25 ps) |
| gpiov2_strong | typ | falling | 358 | 0.469 / 2.143 | 0.446 / 2.143 | 0.459 / 1.926 (25 ps) | 0.215 / 0.999 (25 ps) |
| gpiov2_strong | min | rising | 365 | 0.381 / 1.467 | 0.376 / 1.467 | 0.328 / 1.298 (25 ps) | 0.133 / 0.809 (25 ps) |
| gpiov2_strong | min | falling | 337 | 0.317 / 1.411 | 0.302 / 1.411 | 0.306 / 1.192 (25 ps) | 0.157 / 0.748 (200 ps) |
| gpiov2_strong | max | rising | 342 | 0.783 / 3.517 | 0.756 / 3.517 | 0.666 / 3.121 (25 ps) | 0.354 / 1.607 (25 ps) |
| gpiov2_strong | max | falling | 305 | 0.668 / 3.044 | 0.633 / 3.044 | 0.651 / 3.164 (400 ps) | 0.336 / 1.268 (25 ps) |

Each cell is the rms / worst residual current in mA over the fitted times and every fixture.

## Worst figure of each column, loads and fixtures

| Run | Column | Set | Delay error (%) | 20-80 % error (%) | Voltage error (% of swing) | Worst 20-80 % at |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_IOPadInOut4mA, nodes | typ | loads | 0.46 | 4.19 | 1.71 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, nodes | typ | fixtures | 0.51 | 4.39 | 2.16 | fixture13 (220 ohm to 2.4750 V) falling |
| sg13g2_IOPadInOut4mA, nodes | min | loads | 0.31 | 2.70 | 1.18 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, nodes | min | fixtures | 0.32 | 2.90 | 1.58 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut4mA, nodes | max | loads | 0.68 | 3.27 | 2.65 | d2_r150_060 rising |
| sg13g2_IOPadInOut4mA, nodes | max | fixtures | 0.66 | 4.18 | 2.38 | fixture13 (220 ohm to 2.7000 V) falling |
| sg13g2_IOPadInOut4mA, surface | typ | loads | 0.43 | 2.58 | 1.39 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, surface | typ | fixtures | 0.63 | 4.42 | 2.52 | fixture7 (50 ohm to 2.0625 V) falling |
| sg13g2_IOPadInOut4mA, surface | min | loads | 0.30 | 1.45 | 0.87 | d1_r50_030 rising |
| sg13g2_IOPadInOut4mA, surface | min | fixtures | 0.34 | 4.01 | 2.16 | fixture7 (50 ohm to 1.8750 V) falling |
| sg13g2_IOPadInOut4mA, surface | max | loads | 0.62 | 3.49 | 2.63 | d3_line60 falling |
| sg13g2_IOPadInOut4mA, surface | max | fixtures | 1.17 | 6.93 | 4.28 | fixture8 (50 ohm to 2.7000 V) falling |
| sg13g2_IOPadInOut4mA, nodes+slope | typ | loads | 0.47 | 3.45 | 1.71 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, nodes+slope | typ | fixtures | 0.51 | 3.93 | 1.71 | fixture7 (50 ohm to 2.0625 V) falling |
| sg13g2_IOPadInOut4mA, nodes+slope | min | loads | 0.31 | 1.86 | 1.15 | d1_r50_030 falling |
| sg13g2_IOPadInOut4mA, nodes+slope | min | fixtures | 0.32 | 2.01 | 1.58 | fixture7 (50 ohm to 1.8750 V) falling |
| sg13g2_IOPadInOut4mA, nodes+slope | max | loads | 0.68 | 3.27 | 2.16 | d2_r150_060 rising |
| sg13g2_IOPadInOut4mA, nodes+slope | max | fixtures | 0.67 | 3.60 | 2.38 | fixture8 (50 ohm to 2.7000 V) falling |
| sg13g2_IOPadInOut4mA, surface+slope | typ | loads | 0.44 | 2.11 | 1.29 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, surface+slope | typ | fixtures | 0.63 | 4.16 | 2.52 | fixture7 (50 ohm to 2.0625 V) falling |
| sg13g2_IOPadInOut4mA, surface+slope | min | loads | 0.30 | 1.33 | 0.87 | d1_r50_030 falling |
| sg13g2_IOPadInOut4mA, surface+slope | min | fixtures | 0.34 | 3.23 | 2.16 | fixture7 (50 ohm to 1.8750 V) falling |
| sg13g2_IOPadInOut4mA, surface+slope | max | loads | 0.62 | 2.88 | 2.10 | d1_r50_030 rising |
| sg13g2_IOPadInOut4mA, surface+slope | max | fixtures | 1.17 | 6.58 | 4.28 | fixture8 (50 ohm to 2.7000 V) falling |
| sg13g2_IOPadInOut4mA, nodes+gate | typ | loads | 0.46 | 3.79 | 1.71 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, nodes+gate | typ | fixtures | 0.51 | 4.16 | 1.71 | fixture7 (50 ohm to 2.0625 V) falling |
| sg13g2_IOPadInOut4mA, nodes+gate | min | loads | 0.31 | 1.87 | 1.15 | d2_r150_060 falling |
| sg13g2_IOPadInOut4mA, nodes+gate | min | fixtures | 0.32 | 2.07 | 1.58 | fixture7 (50 ohm to 1.8750 V) falling |
| sg13g2_IOPadInOut4mA, nodes+gate | max | loads | 0.68 | 3.27 | 2.16 | d2_r150_060 rising |
| sg13g2_IOPadInOut4mA, nodes+gate | max | fixtures | 0.66 | 3.67 | 2.38 | fixture8 (50 ohm to 2.7000 V) falling |
| sg13g2_IOPadInOut16mA, nodes | typ | loads | 1.89 | 15.16 | 6.88 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA, nodes | typ | fixtures | 2.43 | 25.44 | 12.77 | fixture13 (220 ohm to 2.4750 V) falling |
| sg13g2_IOPadInOut16mA, nodes | min | loads | 1.73 | 12.23 | 6.23 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA, nodes | min | fixtures | 1.36 | 19.08 | 9.50 | fixture12 (220 ohm to 1.5000 V) falling |
| sg13g2_IOPadInOut16mA, nodes | max | loads | 3.22 | 15.87 | 7.83 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, nodes | max | fixtures | 2.62 | 28.78 | 12.77 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut16mA, surface | typ | loads | 1.62 | 10.20 | 7.42 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA, surface | typ | fixtures | 2.69 | 19.28 | 11.47 | fixture13 (220 ohm to 2.4750 V) falling |
| sg13g2_IOPadInOut16mA, surface | min | loads | 1.17 | 9.10 | 9.93 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, surface | min | fixtures | 2.25 | 23.41 | 16.87 | fixture6 (50 ohm to 1.5000 V) falling |
| sg13g2_IOPadInOut16mA, surface | max | loads | 3.23 | 18.85 | 5.36 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, surface | max | fixtures | 2.69 | 21.39 | 9.58 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut16mA, nodes+slope | typ | loads | 1.92 | 8.09 | 2.90 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, nodes+slope | typ | fixtures | 0.56 | 5.42 | 2.47 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA, nodes+slope | min | loads | 1.05 | 3.40 | 1.87 | r75_half falling |
| sg13g2_IOPadInOut16mA, nodes+slope | min | fixtures | 0.39 | 4.60 | 1.42 | fixture4 (50 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut16mA, nodes+slope | max | loads | 3.22 | 8.66 | 2.87 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, nodes+slope | max | fixtures | 0.70 | 6.07 | 2.57 | fixture5 (50 ohm to 1.3500 V) falling |
| sg13g2_IOPadInOut16mA, surface+slope | typ | loads | 1.78 | 6.79 | 2.46 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, surface+slope | typ | fixtures | 0.64 | 6.58 | 2.12 | fixture4 (50 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA, surface+slope | min | loads | 0.90 | 3.33 | 1.87 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA, surface+slope | min | fixtures | 0.63 | 3.18 | 3.10 | fixture11 (220 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut16mA, surface+slope | max | loads | 3.23 | 7.27 | 2.78 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, surface+slope | max | fixtures | 0.77 | 5.68 | 2.44 | fixture13 (220 ohm to 2.7000 V) rising |
| sg13g2_IOPadInOut16mA, nodes+gate | typ | loads | 1.53 | 6.83 | 3.02 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, nodes+gate | typ | fixtures | 0.47 | 8.29 | 2.44 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA, nodes+gate | min | loads | 0.85 | 3.52 | 2.37 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA, nodes+gate | min | fixtures | 0.39 | 6.45 | 1.89 | fixture4 (50 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut16mA, nodes+gate | max | loads | 3.22 | 6.52 | 3.05 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA, nodes+gate | max | fixtures | 0.66 | 7.45 | 3.09 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA, nodes | typ | loads | 3.80 | 10.10 | 8.12 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, nodes | typ | fixtures | 4.37 | 33.84 | 16.57 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA, nodes | min | loads | 2.37 | 15.49 | 7.52 | d2_r150_060 falling |
| sg13g2_IOPadInOut30mA, nodes | min | fixtures | 3.48 | 28.99 | 14.94 | fixture11 (220 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut30mA, nodes | max | loads | 3.61 | 11.69 | 7.55 | r75_half falling |
| sg13g2_IOPadInOut30mA, nodes | max | fixtures | 4.23 | 31.57 | 15.40 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA, surface | typ | loads | 3.80 | 19.28 | 8.52 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, surface | typ | fixtures | 3.83 | 23.33 | 11.87 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA, surface | min | loads | 1.78 | 12.64 | 12.23 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, surface | min | fixtures | 3.23 | 21.16 | 15.41 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut30mA, surface | max | loads | 3.59 | 17.19 | 6.86 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, surface | max | fixtures | 3.62 | 31.09 | 13.58 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA, nodes+slope | typ | loads | 8.31 | 7.12 | 11.24 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, nodes+slope | typ | fixtures | 0.62 | 6.13 | 2.41 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA, nodes+slope | min | loads | 5.62 | 8.12 | 8.79 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, nodes+slope | min | fixtures | 0.49 | 5.69 | 2.69 | fixture5 (50 ohm to 1.1250 V) falling |
| sg13g2_IOPadInOut30mA, nodes+slope | max | loads | 7.21 | 8.60 | 10.96 | line33 far end falling |
| sg13g2_IOPadInOut30mA, nodes+slope | max | fixtures | 0.45 | 4.78 | 2.10 | fixture5 (50 ohm to 1.3500 V) falling |
| sg13g2_IOPadInOut30mA, surface+slope | typ | loads | 8.10 | 6.60 | 11.04 | c10p falling |
| sg13g2_IOPadInOut30mA, surface+slope | typ | fixtures | 0.77 | 5.34 | 2.21 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA, surface+slope | min | loads | 5.56 | 6.69 | 8.67 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, surface+slope | min | fixtures | 0.71 | 5.83 | 2.12 | fixture4 (50 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut30mA, surface+slope | max | loads | 6.88 | 8.70 | 10.67 | line33 far end falling |
| sg13g2_IOPadInOut30mA, surface+slope | max | fixtures | 0.57 | 5.07 | 2.13 | fixture13 (220 ohm to 2.7000 V) rising |
| sg13g2_IOPadInOut30mA, nodes+gate | typ | loads | 6.32 | 6.29 | 9.28 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, nodes+gate | typ | fixtures | 0.54 | 8.49 | 2.70 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA, nodes+gate | min | loads | 5.29 | 7.84 | 8.19 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA, nodes+gate | min | fixtures | 0.47 | 8.06 | 2.76 | fixture11 (220 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut30mA, nodes+gate | max | loads | 5.68 | 7.94 | 9.60 | line33 far end falling |
| sg13g2_IOPadInOut30mA, nodes+gate | max | fixtures | 0.36 | 6.22 | 2.44 | fixture11 (220 ohm to 0.9000 V) falling |
| sky130_fd_io__top_gpiov2, nodes | typ | loads | 5.71 | 14.94 | 7.09 | line33 falling |
| sky130_fd_io__top_gpiov2, nodes | typ | fixtures | 1.02 | 4.15 | 3.61 | fixture13 (220 ohm to 2.4750 V) rising |
| sky130_fd_io__top_gpiov2, nodes | min | loads | 3.18 | 16.41 | 6.48 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes | min | fixtures | 3.29 | 12.02 | 3.63 | fixture13 (220 ohm to 2.2500 V) falling |
| sky130_fd_io__top_gpiov2, nodes | max | loads | 1.82 | 10.66 | 7.32 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes | max | fixtures | 4.05 | 22.34 | 3.69 | fixture11 (220 ohm to 0.9000 V) falling |
| sky130_fd_io__top_gpiov2, surface | typ | loads | 5.72 | 14.79 | 7.08 | line33 falling |
| sky130_fd_io__top_gpiov2, surface | typ | fixtures | 1.98 | 4.28 | 4.59 | fixture13 (220 ohm to 2.4750 V) rising |
| sky130_fd_io__top_gpiov2, surface | min | loads | 3.46 | 15.94 | 6.93 | line33 far end falling |
| sky130_fd_io__top_gpiov2, surface | min | fixtures | 3.25 | 8.28 | 3.00 | fixture1 (50 ohm to 3.0000 V) falling |
| sky130_fd_io__top_gpiov2, surface | max | loads | 1.95 | 10.60 | 7.22 | line33 far end falling |
| sky130_fd_io__top_gpiov2, surface | max | fixtures | 2.73 | 5.65 | 5.11 | fixture13 (220 ohm to 2.7000 V) rising |
| sky130_fd_io__top_gpiov2, nodes+slope | typ | loads | 5.70 | 15.20 | 6.97 | line33 falling |
| sky130_fd_io__top_gpiov2, nodes+slope | typ | fixtures | 1.02 | 2.88 | 3.61 | fixture0 (50 ohm to 0.0000 V) rising |
| sky130_fd_io__top_gpiov2, nodes+slope | min | loads | 3.93 | 16.57 | 6.47 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes+slope | min | fixtures | 3.51 | 12.44 | 3.62 | fixture13 (220 ohm to 2.2500 V) falling |
| sky130_fd_io__top_gpiov2, nodes+slope | max | loads | 1.81 | 10.91 | 7.31 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes+slope | max | fixtures | 2.61 | 21.18 | 3.69 | fixture11 (220 ohm to 0.9000 V) falling |
| sky130_fd_io__top_gpiov2, surface+slope | typ | loads | 5.71 | 15.01 | 6.96 | line33 falling |
| sky130_fd_io__top_gpiov2, surface+slope | typ | fixtures | 1.98 | 3.98 | 4.59 | fixture13 (220 ohm to 2.4750 V) rising |
| sky130_fd_io__top_gpiov2, surface+slope | min | loads | 3.71 | 16.13 | 6.94 | line33 far end falling |
| sky130_fd_io__top_gpiov2, surface+slope | min | fixtures | 4.42 | 8.39 | 3.06 | fixture1 (50 ohm to 3.0000 V) falling |
| sky130_fd_io__top_gpiov2, surface+slope | max | loads | 1.96 | 10.77 | 7.21 | line33 far end falling |
| sky130_fd_io__top_gpiov2, surface+slope | max | fixtures | 2.73 | 4.16 | 5.11 | fixture3 (50 ohm to 0.4500 V) rising |
| sky130_fd_io__top_gpiov2, nodes+gate | typ | loads | 5.69 | 15.05 | 7.01 | line33 falling |
| sky130_fd_io__top_gpiov2, nodes+gate | typ | fixtures | 1.07 | 2.92 | 3.61 | fixture0 (50 ohm to 0.0000 V) rising |
| sky130_fd_io__top_gpiov2, nodes+gate | min | loads | 4.06 | 16.46 | 6.47 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes+gate | min | fixtures | 3.58 | 12.38 | 3.62 | fixture13 (220 ohm to 2.2500 V) falling |
| sky130_fd_io__top_gpiov2, nodes+gate | max | loads | 2.37 | 10.83 | 7.30 | line33 far end falling |
| sky130_fd_io__top_gpiov2, nodes+gate | max | fixtures | 2.50 | 7.11 | 3.69 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | typ | loads | 1.92 | 15.59 | 7.05 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | typ | fixtures | 2.42 | 25.72 | 12.55 | fixture13 (220 ohm to 2.4750 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | min | loads | 1.74 | 12.38 | 6.26 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | min | fixtures | 1.34 | 19.23 | 9.73 | fixture12 (220 ohm to 1.5000 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | max | loads | 3.15 | 15.86 | 7.75 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes | max | fixtures | 2.62 | 29.00 | 12.88 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | typ | loads | 1.35 | 7.91 | 3.46 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | typ | fixtures | 0.84 | 5.37 | 3.70 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | min | loads | 1.01 | 4.38 | 2.72 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | min | fixtures | 0.71 | 4.58 | 2.39 | fixture4 (50 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | max | loads | 2.63 | 7.99 | 3.59 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+slope | max | fixtures | 0.94 | 5.79 | 3.61 | fixture5 (50 ohm to 1.3500 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | typ | loads | 0.93 | 6.58 | 3.07 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | typ | fixtures | 0.88 | 6.24 | 2.63 | fixture4 (50 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | min | loads | 1.01 | 4.13 | 3.43 | d3_line60 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | min | fixtures | 0.59 | 4.06 | 2.71 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | max | loads | 2.63 | 6.78 | 3.20 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, surface+slope | max | fixtures | 1.14 | 6.44 | 3.98 | fixture13 (220 ohm to 2.7000 V) rising |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | typ | loads | 1.03 | 6.85 | 3.07 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | typ | fixtures | 0.72 | 8.35 | 3.19 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | min | loads | 0.74 | 3.89 | 2.35 | d2_r150_060 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | min | fixtures | 0.59 | 6.33 | 2.35 | fixture4 (50 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | max | loads | 2.64 | 6.26 | 3.04 | d1_r50_030 falling |
| sg13g2_IOPadInOut16mA with capacitive fixtures, nodes+gate | max | fixtures | 0.84 | 6.85 | 3.24 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | typ | loads | 2.44 | 10.08 | 8.36 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | typ | fixtures | 4.38 | 33.83 | 16.75 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | min | loads | 2.37 | 15.03 | 7.84 | d2_r150_060 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | min | fixtures | 3.46 | 28.99 | 14.89 | fixture11 (220 ohm to 0.7500 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | max | loads | 3.61 | 13.31 | 7.54 | r75_half falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes | max | fixtures | 4.22 | 31.58 | 15.39 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | typ | loads | 3.09 | 7.68 | 4.80 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | typ | fixtures | 1.23 | 6.08 | 4.58 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | min | loads | 1.82 | 8.84 | 3.69 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | min | fixtures | 0.96 | 8.26 | 3.90 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | max | loads | 2.13 | 5.12 | 4.63 | d2_r150_060 rising |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+slope | max | fixtures | 1.28 | 6.29 | 4.45 | fixture5 (50 ohm to 1.3500 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | typ | loads | 1.79 | 7.90 | 3.92 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | typ | fixtures | 1.51 | 6.70 | 3.66 | fixture5 (50 ohm to 1.2375 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | min | loads | 1.35 | 8.66 | 3.44 | d2_r150_060 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | min | fixtures | 0.89 | 8.65 | 3.58 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | max | loads | 1.28 | 6.07 | 4.60 | d2_r150_060 rising |
| sg13g2_IOPadInOut30mA with capacitive fixtures, surface+slope | max | fixtures | 0.83 | 5.14 | 3.53 | fixture11 (220 ohm to 0.9000 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | typ | loads | 3.06 | 6.63 | 4.62 | d1_r50_030 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | typ | fixtures | 0.78 | 8.13 | 4.16 | fixture11 (220 ohm to 0.8250 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | min | loads | 1.02 | 8.40 | 3.53 | d2_r150_060 falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | min | fixtures | 0.61 | 8.69 | 3.76 | fixture13 (220 ohm to 2.2500 V) falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | max | loads | 1.76 | 4.97 | 4.18 | line33 far end falling |
| sg13g2_IOPadInOut30mA with capacitive fixtures, nodes+gate | max | fixtures | 0.92 | 8.71 | 3.97 | fixture5 (50 ohm to 1.3500 V) falling |
