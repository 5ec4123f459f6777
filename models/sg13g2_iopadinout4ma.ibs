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
[Temperature Range]          25         125         -40
[Voltage Range]             3.3           3         3.6
[Pulldown]
| voltage           I(typ)        I(min)        I(max)
-3.6000        -4.31190e-3   -3.30578e-3   -5.36976e-3
-2.9100        -4.60028e-3   -3.40367e-3   -5.87609e-3
-2.3500        -4.72106e-3   -3.39322e-3   -6.13780e-3
-1.8900        -4.67800e-3   -3.27692e-3   -6.17028e-3
-1.5100        -4.47625e-3   -3.06144e-3   -5.98454e-3
-1.1800        -4.10525e-3   -2.74244e-3   -5.56737e-3
-0.9200        -3.62293e-3   -2.37227e-3   -4.97986e-3
-0.7100        -3.07156e-3   -1.97767e-3   -4.28509e-3
-0.5600        -2.54858e-3   -1.63248e-3   -3.57957e-3
-0.3400        -1.59804e-3   -1.01466e-3   -2.26788e-3
-0.1800        -8.52315e-4   -5.35066e-4   -1.21960e-3
-0.0300        -1.41076e-4   -8.76765e-5   -2.03381e-4
0.0300          1.40121e-4    8.68040e-5    2.02499e-4
0.1300          5.95269e-4    3.66654e-4    8.64107e-4
0.2400          1.06587e-3    6.52763e-4    1.55423e-3
0.3200          1.38244e-3    8.43710e-4    2.02206e-3
0.4300          1.77781e-3    1.08022e-3    2.61053e-3
0.5800          2.23815e-3    1.35313e-3    3.30215e-3
0.7700          2.69626e-3    1.62212e-3    3.99831e-3
1.0100          3.10806e-3    1.86174e-3    4.63225e-3
1.3300          3.45320e-3    2.06128e-3    5.17069e-3
1.6800          3.67192e-3    2.18773e-3    5.51513e-3
2.1400          3.83132e-3    2.28091e-3    5.76620e-3
4.3400          4.11735e-3    2.46390e-3    6.18239e-3
4.8100          4.24041e-3    2.54630e-3    6.34465e-3
5.2300          4.45026e-3    2.68051e-3    6.63364e-3
5.5000          4.66773e-3    2.81339e-3    6.94935e-3
5.7300          4.93306e-3    2.96722e-3    7.36801e-3
5.8700          5.15017e-3    3.08496e-3    7.78277e-3
5.9100          5.22364e-3    3.12273e-3    7.99226e-3
5.9300          5.26286e-3    3.14238e-3    8.30639e-3
6.0400          5.52152e-3    3.26090e-3    8.61665e-3
6.1100          5.77008e-3    3.34716e-3    8.79482e-3
6.1600          6.08740e-3    3.41523e-3    8.92637e-3
6.3300          6.45255e-3    3.71097e-3    9.40640e-3
6.4500          6.71372e-3    4.06426e-3    9.77816e-3
6.6400          7.16527e-3    4.36078e-3    1.04257e-2
7.2000          8.79625e-3    5.35613e-3    1.27783e-2
[Pullup]
| VDD - Vpad        I(typ)        I(min)        I(max)
-3.6000         8.06072e-3    4.14391e-3    1.14053e-2
-2.8400         7.20814e-3    3.85696e-3    1.03431e-2
-2.2400         6.37444e-3    3.51991e-3    9.22378e-3
-1.7600         5.55445e-3    3.14134e-3    8.07368e-3
-1.3900         4.78710e-3    2.75292e-3    6.97292e-3
-1.0700         3.99170e-3    2.32383e-3    5.82114e-3
-0.8100         3.23867e-3    1.89551e-3    4.71885e-3
-0.6400         2.64932e-3    1.58365e-3    3.82274e-3
-0.5200         2.16683e-3    1.32228e-3    3.10924e-3
-0.3900         1.60593e-3    9.99432e-4    2.29538e-3
-0.2400         9.60562e-4    6.04514e-4    1.37262e-3
-0.1300         5.08497e-4    3.21045e-4    7.27154e-4
-0.0400         1.53391e-4    9.70370e-5    2.19536e-4
0.0300         -1.13434e-4   -7.18452e-5   -1.62455e-4
0.1400         -5.16146e-4   -3.27438e-4   -7.40174e-4
0.2900         -1.03101e-3   -6.54438e-4   -1.48245e-3
0.4000         -1.38103e-3   -8.75823e-4   -1.99124e-3
0.5400         -1.78906e-3   -1.13151e-3   -2.59121e-3
0.7200         -2.24693e-3   -1.41310e-3   -3.27777e-3
0.9500         -2.72018e-3   -1.69481e-3   -4.01020e-3
1.2400         -3.15409e-3   -1.94112e-3   -4.71322e-3
1.6100         -3.50653e-3   -2.13035e-3   -5.31740e-3
2.0900         -3.75857e-3   -2.25919e-3   -5.77401e-3
2.7700         -3.92857e-3   -2.34379e-3   -6.09366e-3
5.0800         -4.10591e-3   -2.44082e-3   -6.41099e-3
5.7600         -4.19895e-3   -2.51782e-3   -6.51424e-3
6.1600         -4.33717e-3   -2.62852e-3   -6.66706e-3
6.5200         -4.56818e-3   -2.80544e-3   -6.93404e-3
6.8600         -4.93492e-3   -3.07454e-3   -7.37793e-3
7.2000         -5.52300e-3   -3.48734e-3   -8.12522e-3
[GND Clamp]
| voltage           I(typ)        I(min)        I(max)
-3.6000        -1.06644e-2   -9.48118e-3   -1.20823e-2
-1.9100        -3.83222e-3   -3.51818e-3   -4.37782e-3
-1.4200        -1.99842e-3   -1.95136e-3   -2.26425e-3
-1.2000        -1.24732e-3   -1.30860e-3   -1.38987e-3
-1.0800        -8.68771e-4   -9.80927e-4   -9.49315e-4
-1.0200        -6.91159e-4   -8.24678e-4   -7.44814e-4
-0.9700        -5.51194e-4   -6.99037e-4   -5.88115e-4
-0.9400        -4.72022e-4   -6.25916e-4   -5.03381e-4
-0.9100        -3.97150e-4   -5.54706e-4   -4.29551e-4
-0.8800        -3.28165e-4   -4.85640e-4   -3.69156e-4
-0.8600        -2.86416e-4   -4.40934e-4   -3.35398e-4
-0.8200        -2.16121e-4   -3.55260e-4   -2.76406e-4
-0.7900        -1.75991e-4   -2.95140e-4   -2.34038e-4
-0.7600        -1.44105e-4   -2.39028e-4   -1.91430e-4
-0.7300        -1.16079e-4   -1.88149e-4   -1.51515e-4
-0.7100        -9.83555e-5   -1.57768e-4   -1.27382e-4
-0.6800        -7.42509e-5   -1.18461e-4   -9.54047e-5
-0.6600        -6.03257e-5   -9.67876e-5   -7.69865e-5
-0.6300        -4.27327e-5   -7.07438e-5   -5.36701e-5
-0.6000        -2.88308e-5   -5.05943e-5   -3.53171e-5
-0.5700        -1.82605e-5   -3.48269e-5   -2.15512e-5
-0.5300        -8.69668e-6   -1.97478e-5   -9.44862e-6
-0.4700        -1.90428e-6   -6.93413e-6   -1.53923e-6
-0.4000        -1.69680e-7   -1.42016e-6   -6.76760e-8
0.0700        -3.31966e-11  -3.75849e-10  -6.46878e-11
0.0800                 0.0  -3.74484e-10  -6.36646e-11
0.1000                 0.0  -3.72324e-10  -6.13909e-11
0.1100                 0.0           0.0  -6.02540e-11
0.9700                 0.0           0.0           0.0
0.9800                 0.0           0.0           0.0
7.2000                 0.0           0.0           0.0
[POWER Clamp]
| VDD - Vpad        I(typ)        I(min)        I(max)
-3.6000         2.46682e-2    2.37931e-2    2.63205e-2
-2.1800         1.13165e-2    1.16290e-2    1.18216e-2
-1.6000         6.21884e-3    6.87894e-3    6.33322e-3
-1.3100         3.79861e-3    4.59954e-3    3.74272e-3
-1.1600         2.60303e-3    3.46032e-3    2.46955e-3
-1.0200         1.55160e-3    2.43454e-3    1.36727e-3
-0.9600         1.13754e-3    2.01096e-3    9.58899e-4
-0.9300         9.45319e-4    1.80408e-3    7.87026e-4
-0.9000         7.68872e-4    1.60119e-3    6.48428e-4
-0.8800         6.61116e-4    1.46849e-3    5.75471e-4
-0.8600         5.63666e-4    1.33812e-3    5.14130e-4
-0.8300         4.41412e-4    1.14761e-3    4.35464e-4
-0.8100         3.77375e-4    1.02440e-3    3.88932e-4
-0.7900         3.25434e-4    9.04514e-4    3.46070e-4
-0.7700         2.82440e-4    7.88062e-4    3.06383e-4
-0.7300         2.13491e-4    5.69839e-4    2.35435e-4
-0.7000         1.71726e-4    4.25297e-4    1.89132e-4
-0.6800         1.47480e-4    3.41921e-4    1.61453e-4
-0.6600         1.25693e-4    2.70659e-4    1.36278e-4
-0.6400         1.06113e-4    2.12093e-4    1.13561e-4
-0.6200         8.85627e-5    1.65657e-4    9.32457e-5
-0.6100         8.05087e-5    1.46507e-4    8.39682e-5
-0.5900         6.57831e-5    1.15016e-4    6.71280e-5
-0.5700         5.28337e-5    9.07728e-5    5.25063e-5
-0.5500         4.15859e-5    7.18761e-5    4.00115e-5
-0.5100         2.38854e-5    4.48495e-5    2.09796e-5
-0.4500         7.92478e-6    2.05193e-5    5.33211e-6
-0.3800         1.15752e-6    6.40905e-6    3.85298e-7
-0.3100         9.20772e-8    1.33183e-6    1.33223e-8
-0.2100         3.49974e-9    8.99126e-8   4.58385e-10
2.6200         1.46429e-10   9.84528e-10  -1.81899e-12
2.6300         1.45519e-10   9.76343e-10           0.0
2.8900         1.11868e-10   7.66249e-10           0.0
2.9000         1.10504e-10           0.0           0.0
3.2200         7.18501e-11           0.0           0.0
3.2300                 0.0           0.0           0.0
7.2000                 0.0           0.0           0.0
[Ramp]
|                             typ                    min                    max
dV/dt_r   1.17847e-1/1.57076e-10 6.94856e-2/2.41474e-10 1.84737e-1/1.17217e-10
dV/dt_f   1.17618e-1/1.28610e-10 6.90308e-2/2.06452e-10 1.78708e-1/9.32882e-11
R_load = 50
[End]
