# Model samples

Each file here is written by wedge-ibis and committed as a sample. Rebuild one with the command in its [Source] section and copy it from `build/ibis/`.

| File | Command | Pad |
| --- | --- | --- |
| sg13g2_iopadinout4ma.ibs | `wedge-ibis build pads/sg13g2_iopadinout4ma.toml` | sg13g2_IOPadInOut4mA, ihp-sg13g2 |
| sky130_gpiov2.ibs | `wedge-ibis build pads/sky130_fd_io__top_gpiov2.toml` | sky130_fd_io__top_gpiov2, sky130A, without its waveform tables |
