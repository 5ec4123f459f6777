[IBIS Ver]       4.0
[File Name]      sg13g2_iopadinout4ma.ibs
[File Rev]       0.1.0
[Source]
wedge-ibis 0.1.0 from ngspice runs of sg13g2_IOPadInOut4mA (ihp-sg13g2 netlist
sg13g2_io.spi).
Written by: wedge-ibis build pads/sg13g2_iopadinout4ma.toml
[Notes]
The model is of the bare die pad, so [Package] is zero.
Columns: typ, min and max are the kit corners below.
  typ  process tt res typ, pad supply 3.3 V, core supply 1.2 V, 25 C
  min  process ss res wcs, pad supply 3 V, core supply 1.08 V, 125 C
  max  process ff res bcs, pad supply 3.6 V, core supply 1.32 V, -40 C
C_comp is the mean AC capacitance over the swing, driver off.
The waveform tables are left out until they meet their limits.
Receiver thresholds (Vinl, Vinh) are not characterised yet.
The ESD diodes (dantenna, dpantenna) use a kit model made for reverse
bias, whose notes say that the forward bipolar effect is not modelled.
Clamp currents above a few milliamperes are therefore an estimate of
the kit model only.
[Component]      sg13g2_IOPadInOut4mA
[Manufacturer]   IHP (ihp-sg13g2 open PDK)
[Package]
| variable          typ         min         max
R_pkg               0.0          NA          NA
L_pkg               0.0          NA          NA
C_pkg               0.0          NA          NA
[Pin]  signal_name          model_name
1      pad                  sg13g2_io_4ma
2      vss                  GND
3      vdd                  POWER
4      iovss                GND
5      iovdd                POWER
[Model]          sg13g2_io_4ma
Model_type       I/O
Polarity         Non-Inverting
Enable           Active-High
|                           typ           min           max
C_comp              1.28351e-13   1.35102e-13   1.22906e-13
C_comp_pullup       1.13557e-14   1.21572e-14   1.07763e-14
C_comp_pulldown     5.32285e-15   5.58681e-15   5.10557e-15
C_comp_power_clamp  5.31630e-14   5.55433e-14   5.08631e-14
C_comp_gnd_clamp    5.85098e-14   6.18148e-14   5.61610e-14
[Temperature Range]          25         125         -40
[Voltage Range]             3.3           3         3.6
[Pulldown]
| voltage           I(typ)        I(min)        I(max)
-3.600000      -4.31190e-3   -3.30578e-3   -5.36976e-3
-2.910000      -4.60028e-3   -3.40367e-3   -5.87609e-3
-2.350000      -4.72106e-3   -3.39322e-3   -6.13780e-3
-1.890000      -4.67800e-3   -3.27692e-3   -6.17028e-3
-1.510000      -4.47625e-3   -3.06144e-3   -5.98455e-3
-1.180000      -4.10525e-3   -2.74244e-3   -5.56738e-3
-0.920000      -3.62293e-3   -2.37227e-3   -4.97986e-3
-0.710000      -3.07156e-3   -1.97767e-3   -4.28509e-3
-0.560000      -2.54858e-3   -1.63248e-3   -3.57940e-3
-0.340000      -1.59803e-3   -1.01466e-3   -2.26788e-3
-0.180000      -8.52310e-4   -5.35069e-4   -1.21959e-3
-0.030000      -1.41068e-4   -8.76721e-5   -2.03369e-4
0.030000        1.40048e-4    8.68040e-5    2.02423e-4
0.130000        5.95269e-4    3.66654e-4    8.64107e-4
0.240000        1.06570e-3    6.52763e-4    1.55423e-3
0.320000        1.38244e-3    8.43710e-4    2.02206e-3
0.430000        1.77781e-3    1.08022e-3    2.61053e-3
0.580000        2.23815e-3    1.35313e-3    3.30215e-3
0.770000        2.69626e-3    1.62212e-3    3.99831e-3
1.010000        3.10806e-3    1.86168e-3    4.63207e-3
1.330000        3.45320e-3    2.06128e-3    5.17069e-3
1.680000        3.67192e-3    2.18773e-3    5.51513e-3
2.140000        3.83132e-3    2.28091e-3    5.76620e-3
4.340000        4.11737e-3    2.46384e-3    6.18239e-3
4.800000        4.23673e-3    2.54390e-3    6.33965e-3
5.220000        4.44363e-3    2.67637e-3    6.62429e-3
5.490000        4.65811e-3    2.80762e-3    6.93494e-3
5.720000        4.91947e-3    2.95957e-3    7.34511e-3
5.860000        5.13271e-3    3.07582e-3    7.74342e-3
5.910000        5.22361e-3    3.12272e-3    7.99223e-3
5.930000        5.26283e-3    3.14238e-3    8.30635e-3
6.040000        5.52149e-3    3.26090e-3    8.61661e-3
6.110000        5.77005e-3    3.34716e-3    8.79482e-3
6.160000        6.08737e-3    3.41523e-3    8.92637e-3
6.330000        6.45253e-3    3.71096e-3    9.40637e-3
6.450000        6.71370e-3    4.06425e-3    9.77813e-3
6.640000        7.16525e-3    4.36077e-3    1.04256e-2
7.200000        8.79623e-3    5.35612e-3    1.27783e-2
[Pullup]
| VDD - Vpad        I(typ)        I(min)        I(max)
-3.600000       8.06070e-3    4.14390e-3    1.14053e-2
-2.840000       7.20812e-3    3.85695e-3    1.03431e-2
-2.240000       6.37441e-3    3.51991e-3    9.22373e-3
-1.760000       5.55446e-3    3.14131e-3    8.07361e-3
-1.390000       4.78703e-3    2.75293e-3    6.97292e-3
-1.070000       3.99162e-3    2.32389e-3    5.82117e-3
-0.810000       3.23867e-3    1.89550e-3    4.71885e-3
-0.640000       2.64932e-3    1.58365e-3    3.82274e-3
-0.520000       2.16683e-3    1.32228e-3    3.10933e-3
-0.400000       1.64974e-3    1.02533e-3    2.35843e-3
-0.250000       1.00269e-3    6.30780e-4    1.43276e-3
-0.140000       5.48865e-4    3.46440e-4    7.84700e-4
-0.040000       1.53475e-4    9.70370e-5    2.19536e-4
0.030000       -1.13351e-4   -7.17963e-5   -1.62455e-4
0.070000       -2.62151e-4   -1.66206e-4   -3.75614e-4
0.150000       -5.51644e-4   -3.50048e-4   -7.91201e-4
0.300000       -1.06373e-3   -6.75250e-4   -1.52987e-3
0.410000       -1.41149e-3   -8.95015e-4   -2.03577e-3
0.550000       -1.81639e-3   -1.14858e-3   -2.63191e-3
0.740000       -2.29291e-3   -1.44102e-3   -3.34777e-3
0.960000       -2.73790e-3   -1.70518e-3   -4.03825e-3
1.250000       -3.16624e-3   -1.94782e-3   -4.73337e-3
1.630000       -3.52072e-3   -2.13775e-3   -5.34254e-3
2.110000       -3.76589e-3   -2.26286e-3   -5.78757e-3
2.790000       -3.93182e-3   -2.34541e-3   -6.09982e-3
5.080000       -4.10591e-3   -2.44082e-3   -6.41099e-3
5.760000       -4.19895e-3   -2.51782e-3   -6.51424e-3
6.160000       -4.33717e-3   -2.62852e-3   -6.66706e-3
6.520000       -4.56818e-3   -2.80544e-3   -6.93404e-3
6.860000       -4.93492e-3   -3.07454e-3   -7.37793e-3
7.200000       -5.52300e-3   -3.48725e-3   -8.12522e-3
[GND Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.600000      -1.06644e-2   -9.48118e-3   -1.20823e-2
-1.910000      -3.83222e-3   -3.51818e-3   -4.37782e-3
-1.420000      -1.99842e-3   -1.95136e-3   -2.26425e-3
-1.200000      -1.24732e-3   -1.30860e-3   -1.38987e-3
-1.080000      -8.68769e-4   -9.80927e-4   -9.49311e-4
-0.970000      -5.51191e-4   -6.99036e-4   -5.88115e-4
-0.940000      -4.72022e-4   -6.25915e-4   -5.03380e-4
-0.910000      -3.97150e-4   -5.54705e-4   -4.29551e-4
-0.880000      -3.28165e-4   -4.85639e-4   -3.69156e-4
-0.860000      -2.86415e-4   -4.40932e-4   -3.35398e-4
-0.820000      -2.16121e-4   -3.55258e-4   -2.76406e-4
-0.790000      -1.75992e-4   -2.95140e-4   -2.34038e-4
-0.760000      -1.44105e-4   -2.39028e-4   -1.91430e-4
-0.730000      -1.16079e-4   -1.88149e-4   -1.51515e-4
-0.710000      -9.83555e-5   -1.57768e-4   -1.27382e-4
-0.680000      -7.42509e-5   -1.18461e-4   -9.54047e-5
-0.660000      -6.03257e-5   -9.67876e-5   -7.69865e-5
-0.630000      -4.27327e-5   -7.07439e-5   -5.36701e-5
-0.600000      -2.88308e-5   -5.05943e-5   -3.53171e-5
-0.570000      -1.82605e-5   -3.48269e-5   -2.15512e-5
-0.530000      -8.69669e-6   -1.97478e-5   -9.44862e-6
-0.470000      -1.90429e-6   -6.93414e-6   -1.53923e-6
-0.400000      -1.69679e-7   -1.42016e-6   -6.76773e-8
0.070000      -3.25144e-11  -3.75735e-10  -6.44604e-11
0.080000               0.0  -3.74484e-10  -6.35509e-11
0.100000               0.0  -3.72552e-10  -6.15046e-11
0.110000               0.0           0.0  -6.07088e-11
0.970000               0.0           0.0           0.0
0.980000               0.0           0.0           0.0
7.200000               0.0           0.0           0.0
[POWER Clamp]
| VDD - Vpad        I(typ)        I(min)        I(max)
-3.600000       2.46682e-2    2.37931e-2    2.63205e-2
-2.160000       1.11364e-2    1.14621e-2    1.16270e-2
-1.580000       6.04856e-3    6.71919e-3    6.15060e-3
-1.300000       3.71741e-3    4.52259e-3    3.65615e-3
-1.150000       2.52552e-3    3.38567e-3    2.38720e-3
-1.020000       1.55195e-3    2.43468e-3    1.36788e-3
-0.960000       1.13749e-3    2.01115e-3    9.58905e-4
-0.930000       9.46183e-4    1.80407e-3    7.87026e-4
-0.900000       7.68872e-4    1.60118e-3    6.48431e-4
-0.880000       6.61116e-4    1.46878e-3    5.75472e-4
-0.860000       5.63670e-4    1.33811e-3    5.14130e-4
-0.830000       4.41412e-4    1.14759e-3    4.35465e-4
-0.810000       3.77375e-4    1.02480e-3    3.88932e-4
-0.790000       3.25434e-4    9.04926e-4    3.46070e-4
-0.770000       2.82440e-4    7.88572e-4    3.06383e-4
-0.730000       2.13491e-4    5.69839e-4    2.35435e-4
-0.700000       1.71726e-4    4.25297e-4    1.89132e-4
-0.680000       1.47480e-4    3.41923e-4    1.61453e-4
-0.660000       1.25693e-4    2.70661e-4    1.36278e-4
-0.640000       1.06113e-4    2.12094e-4    1.13561e-4
-0.620000       8.85627e-5    1.65657e-4    9.32457e-5
-0.610000       8.05087e-5    1.46507e-4    8.39682e-5
-0.590000       6.57830e-5    1.15016e-4    6.71281e-5
-0.570000       5.28337e-5    9.07728e-5    5.25062e-5
-0.550000       4.15859e-5    7.18761e-5    4.00115e-5
-0.510000       2.38854e-5    4.48495e-5    2.09796e-5
-0.450000       7.92478e-6    2.05193e-5    5.33211e-6
-0.380000       1.15753e-6    6.40904e-6    3.85313e-7
-0.310000       9.20918e-8    1.33183e-6    1.33296e-8
-0.210000       3.49974e-9    8.99199e-8   4.65661e-10
2.620000       1.50067e-10   9.85892e-10  -1.81899e-12
2.630000       1.47338e-10   9.77252e-10           0.0
2.890000       1.10958e-10   7.66022e-10           0.0
2.900000       1.10049e-10           0.0           0.0
3.220000       7.19638e-11           0.0           0.0
3.230000               0.0           0.0           0.0
7.200000               0.0           0.0           0.0
[Ramp]
|                             typ                    min                    max
dV/dt_r   1.19240e-1/1.54739e-10 7.05729e-2/2.36029e-10 1.86580e-1/1.16113e-10
dV/dt_f   1.19493e-1/1.29876e-10 7.07431e-2/2.07312e-10 1.80830e-1/9.43390e-11
R_load = 50
[End]
