# IIP3 maps from the model

`make maps` runs the maps bench (cavmix/maps.py) of crossings/cavmix_crossings.toml at the four
locked corners and at five reference currents, 80 to 120 uA, which move the pair current with
every other bias current of the mixer. At each point the bench takes its parameters from block
runs as the model bench does, and sweeps the LO swing at the quad gates from 0.5 to 1.5 times the
delivered one, scaling the buffer's own waveform with its harmonics. The optimum is sought only
where the model's gain stays within 1.5 dB of its best on the map, because a small LO leaves the
pair half switched, where the IM3 can cancel while the gain collapses (slow_hot at 247 mV). The
two-tone bench runs at 80, 100 and 120 uA beside it. The transconductor, quad and load come from
their extraction.

The delivered LO gives an IIP3 within 0.25 dB of the model's optimum at every corner. It lies below the
optimum at typical, slow_hot and fast_cold, and 36 mV above it at slow_cold, where the model's
IIP3 is 0.05 dB under its peak. Beyond the optimum the IIP3 falls, by 1.3 dB at typical and
3.6 dB at slow_cold for 1.5 times the LO. With a tenth of C_cs the model at typical peaks
0.7 dB higher, near 1.2 times the LO, and loses only 0.8 dB by 1.5 times (a scratch run of the
model, not kept), so C_cs sets most of the fall.
Along the bias the model follows the transistors within 0.8 dB, and both lose 0.7 to 1.8 dB
from 100 to 120 uA. The make target exits 1 because the sweep leaves the rows' range there: at
120 uA the two-tone IIP3 at slow_cold is +1.94 dBm, and at 80 uA the gain at slow_hot is 5.25 dB.
These are points of the map, not of the design.

## Last run

make maps, 2026-12-25, exit 1. The model's figures come from the model bench's equations with its parameters from block runs at each point; the transistor IIP3 is the two-tone bench of the same netlist.

### IIP3 against the LO amplitude

| Corner | LO at the quad (mV) | Model IIP3 (dBm) | Model gain (dB) |
|---|---|---|---|
| typical | 281.1 | 3.52 | 5.32 |
| typical | 337.3 | 3.29 | 6.72 |
| typical | 393.5 | 3.99 | 7.56 |
| typical | 449.7 | 4.63 | 8.08 |
| typical | 506.0 | 5.05 | 8.44 |
| typical | 562.2 | 5.29 | 8.71 |
| typical | 618.4 | 5.37 | 8.92 |
| typical | 674.6 | 5.29 | 9.09 |
| typical | 730.8 | 5.04 | 9.22 |
| typical | 787.1 | 4.59 | 9.33 |
| typical | 843.3 | 3.95 | 9.42 |
| slow_cold | 272.5 | 2.03 | 6.73 |
| slow_cold | 327.0 | 2.10 | 8.02 |
| slow_cold | 381.5 | 2.84 | 8.75 |
| slow_cold | 436.0 | 3.34 | 9.20 |
| slow_cold | 490.5 | 3.56 | 9.52 |
| slow_cold | 545.0 | 3.52 | 9.75 |
| slow_cold | 599.5 | 3.22 | 9.92 |
| slow_cold | 654.0 | 2.65 | 10.06 |
| slow_cold | 708.5 | 1.84 | 10.15 |
| slow_cold | 763.0 | 0.84 | 10.21 |
| slow_cold | 817.5 | -0.12 | 10.23 |
| slow_hot | 247.1 | 5.22 | 1.66 |
| slow_hot | 296.6 | 3.54 | 3.39 |
| slow_hot | 346.0 | 3.19 | 4.60 |
| slow_hot | 395.4 | 3.53 | 5.38 |
| slow_hot | 444.8 | 3.95 | 5.90 |
| slow_hot | 494.3 | 4.26 | 6.26 |
| slow_hot | 543.7 | 4.43 | 6.53 |
| slow_hot | 593.1 | 4.46 | 6.73 |
| slow_hot | 642.5 | 4.35 | 6.89 |
| slow_hot | 692.0 | 4.11 | 7.02 |
| slow_hot | 741.4 | 3.74 | 7.11 |
| fast_cold | 311.0 | 2.76 | 8.08 |
| fast_cold | 373.2 | 3.62 | 9.12 |
| fast_cold | 435.4 | 4.43 | 9.71 |
| fast_cold | 497.7 | 4.95 | 10.10 |
| fast_cold | 559.9 | 5.26 | 10.39 |
| fast_cold | 622.1 | 5.42 | 10.61 |
| fast_cold | 684.3 | 5.45 | 10.79 |
| fast_cold | 746.5 | 5.34 | 10.94 |
| fast_cold | 808.7 | 5.05 | 11.06 |
| fast_cold | 870.9 | 4.59 | 11.16 |
| fast_cold | 933.1 | 3.93 | 11.24 |

### The LO optimum that C_cs sets

| Corner | C_cs (fF) | Delivered LO (mV) | Model IIP3 there (dBm) | Optimum LO (mV) | Model IIP3 at the optimum (dBm) |
|---|---|---|---|---|---|
| typical | 230.4 | 562.2 | 5.29 | 619.6 | 5.37 |
| slow_cold | 233.5 | 545.0 | 3.52 | 509.0 | 3.57 |
| slow_hot | 233.0 | 494.3 | 4.26 | 579.8 | 4.47 |
| fast_cold | 228.8 | 622.1 | 5.42 | 669.1 | 5.46 |

### IIP3 against the pair bias, set by the reference current

| Corner | Reference (uA) | Pair current, model (mA) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |
|---|---|---|---|---|
| typical | 80 | 1.651 | 5.21 | 5.66 |
| typical | 90 | 1.854 | 5.39 | - |
| typical | 100 | 2.055 | 5.29 | 5.62 |
| typical | 110 | 2.252 | 4.92 | - |
| typical | 120 | 2.444 | 4.33 | 4.41 |
| slow_cold | 80 | 1.565 | 4.11 | 4.41 |
| slow_cold | 90 | 1.754 | 3.96 | - |
| slow_cold | 100 | 1.938 | 3.52 | 3.78 |
| slow_cold | 110 | 2.117 | 2.78 | - |
| slow_cold | 120 | 2.289 | 1.99 | 1.94 |
| slow_hot | 80 | 1.595 | 3.69 | 4.46 |
| slow_hot | 90 | 1.788 | 4.14 | - |
| slow_hot | 100 | 1.977 | 4.26 | 4.46 |
| slow_hot | 110 | 2.161 | 4.04 | - |
| slow_hot | 120 | 2.339 | 3.61 | 3.55 |
| fast_cold | 80 | 1.704 | 5.57 | 5.43 |
| fast_cold | 90 | 1.916 | 5.58 | - |
| fast_cold | 100 | 2.126 | 5.42 | 5.24 |
| fast_cold | 110 | 2.334 | 5.09 | - |
| fast_cold | 120 | 2.538 | 4.60 | 4.43 |

signoff sim output:

    maps typical iref=80u: iip3_dbm=5.2138, pair_ma=1.651, lo_mv=474.43, lo_optimum_mv=680.31, iip3_optimum_dbm=5.9587, optimum_inside=1, c_cs_ff=230.47
    maps typical iref=90u: iip3_dbm=5.3913, pair_ma=1.8544, lo_mv=521.3, lo_optimum_mv=645.47, iip3_optimum_dbm=5.7236, optimum_inside=1, c_cs_ff=230.46
    maps typical iref=100u: iip3_dbm=5.2886, pair_ma=2.0554, lo_mv=562.19, lo_optimum_mv=619.6, iip3_optimum_dbm=5.3677, optimum_inside=1, c_cs_ff=230.45
    maps typical iref=110u: iip3_dbm=4.9193, pair_ma=2.2524, lo_mv=592.6, lo_optimum_mv=591.34, iip3_optimum_dbm=4.9194, optimum_inside=1, c_cs_ff=230.46
    maps typical iref=120u: iip3_dbm=4.3322, pair_ma=2.4438, lo_mv=609.12, lo_optimum_mv=564.69, iip3_optimum_dbm=4.402, optimum_inside=1, c_cs_ff=230.51
    maps slow_cold iref=80u: iip3_dbm=4.1054, pair_ma=1.5648, lo_mv=472, lo_optimum_mv=550.38, iip3_optimum_dbm=4.2689, optimum_inside=1, c_cs_ff=233.59
    maps slow_cold iref=90u: iip3_dbm=3.9554, pair_ma=1.7539, lo_mv=513.96, lo_optimum_mv=527.87, iip3_optimum_dbm=3.9622, optimum_inside=1, c_cs_ff=233.56
    maps slow_cold iref=100u: iip3_dbm=3.5189, pair_ma=1.9384, lo_mv=545, lo_optimum_mv=509, iip3_optimum_dbm=3.5727, optimum_inside=1, c_cs_ff=233.55
    maps slow_cold iref=110u: iip3_dbm=2.7827, pair_ma=2.117, lo_mv=563.22, lo_optimum_mv=487.78, iip3_optimum_dbm=3.0548, optimum_inside=1, c_cs_ff=233.56
    maps slow_cold iref=120u: iip3_dbm=1.9911, pair_ma=2.2888, lo_mv=568.36, lo_optimum_mv=470.06, iip3_optimum_dbm=2.5102, optimum_inside=1, c_cs_ff=233.63
    maps slow_hot iref=80u: iip3_dbm=3.685, pair_ma=1.5948, lo_mv=427.68, lo_optimum_mv=641.53, iip3_optimum_dbm=4.7489, optimum_inside=0, c_cs_ff=233.01
    maps slow_hot iref=90u: iip3_dbm=4.1358, pair_ma=1.7879, lo_mv=465.46, lo_optimum_mv=622.88, iip3_optimum_dbm=4.6801, optimum_inside=1, c_cs_ff=233.01
    maps slow_hot iref=100u: iip3_dbm=4.2607, pair_ma=1.977, lo_mv=494.27, lo_optimum_mv=579.75, iip3_optimum_dbm=4.4688, optimum_inside=1, c_cs_ff=233.04
    maps slow_hot iref=110u: iip3_dbm=4.0407, pair_ma=2.1609, lo_mv=511.2, lo_optimum_mv=549.83, iip3_optimum_dbm=4.0917, optimum_inside=1, c_cs_ff=233.13
    maps slow_hot iref=120u: iip3_dbm=3.6058, pair_ma=2.3389, lo_mv=515.83, lo_optimum_mv=529.79, iip3_optimum_dbm=3.6133, optimum_inside=1, c_cs_ff=233.31
    maps fast_cold iref=80u: iip3_dbm=5.567, pair_ma=1.7043, lo_mv=519.71, lo_optimum_mv=665.14, iip3_optimum_dbm=5.9447, optimum_inside=1, c_cs_ff=228.91
    maps fast_cold iref=90u: iip3_dbm=5.5787, pair_ma=1.916, lo_mv=572.93, lo_optimum_mv=672.02, iip3_optimum_dbm=5.7436, optimum_inside=1, c_cs_ff=228.86
    maps fast_cold iref=100u: iip3_dbm=5.4233, pair_ma=2.1264, lo_mv=622.07, lo_optimum_mv=669.09, iip3_optimum_dbm=5.4592, optimum_inside=1, c_cs_ff=228.81
    maps fast_cold iref=110u: iip3_dbm=5.0908, pair_ma=2.3341, lo_mv=662.88, lo_optimum_mv=646.69, iip3_optimum_dbm=5.095, optimum_inside=1, c_cs_ff=228.77
    maps fast_cold iref=120u: iip3_dbm=4.604, pair_ma=2.5376, lo_mv=690.43, lo_optimum_mv=632.36, iip3_optimum_dbm=4.6825, optimum_inside=1, c_cs_ff=228.76
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/maps/spec
    twotone typical iref=80u: gain_db=7.2076, iip3_dbm=5.6617, im3_low_dbc=-63.336, im3_high_dbc=-61.323, iip3_low_dbm=6.6681, iip3_high_dbm=5.6617
    twotone typical iref=100u: gain_db=8.4879, iip3_dbm=5.6173, im3_low_dbc=-61.666, im3_high_dbc=-61.235, iip3_low_dbm=5.8332, iip3_high_dbm=5.6173
    twotone typical iref=120u: gain_db=9.3445, iip3_dbm=4.4085, im3_low_dbc=-58.817, im3_high_dbc=-59.124, iip3_low_dbm=4.4085, iip3_high_dbm=4.5618
    twotone slow_cold iref=80u: gain_db=7.9581, iip3_dbm=4.4078, im3_low_dbc=-61.154, im3_high_dbc=-58.816, iip3_low_dbm=5.5772, iip3_high_dbm=4.4078
    twotone slow_cold iref=100u: gain_db=9.1174, iip3_dbm=3.778, im3_low_dbc=-57.896, im3_high_dbc=-57.556, iip3_low_dbm=3.9481, iip3_high_dbm=3.778
    twotone slow_cold iref=120u: gain_db=9.8118, iip3_dbm=1.9406, im3_low_dbc=-53.881, im3_high_dbc=-54.412, iip3_low_dbm=1.9406, iip3_high_dbm=2.2062
    twotone slow_hot iref=80u: gain_db=5.2543, iip3_dbm=4.4638, im3_low_dbc=-59.238, im3_high_dbc=-58.928, iip3_low_dbm=4.6192, iip3_high_dbm=4.4638
    twotone slow_hot iref=100u: gain_db=6.4747, iip3_dbm=4.4629, im3_low_dbc=-58.926, im3_high_dbc=-59.505, iip3_low_dbm=4.4629, iip3_high_dbm=4.7526
    twotone slow_hot iref=120u: gain_db=7.1357, iip3_dbm=3.5483, im3_low_dbc=-57.097, im3_high_dbc=-57.872, iip3_low_dbm=3.5483, iip3_high_dbm=3.9361
    twotone fast_cold iref=80u: gain_db=8.7058, iip3_dbm=5.4292, im3_low_dbc=-66.603, im3_high_dbc=-60.858, iip3_low_dbm=8.3013, iip3_high_dbm=5.4292
    twotone fast_cold iref=100u: gain_db=9.9841, iip3_dbm=5.2378, im3_low_dbc=-64.149, im3_high_dbc=-60.476, iip3_low_dbm=7.0744, iip3_high_dbm=5.2378
    twotone fast_cold iref=120u: gain_db=10.894, iip3_dbm=4.4262, im3_low_dbc=-61.385, im3_high_dbc=-58.852, iip3_low_dbm=5.6925, iip3_high_dbm=4.4262
    row conversion_gain, missed on the schematic: 5.2543 dB (at least 6) at slow_hot iref=80u; 12 values from 5.2543 to 10.894, 1 outside
    row iip3, missed on the schematic: 1.9406 dBm (at least 2) at slow_cold iref=120u; 12 values from 1.9406 to 5.6617, 1 outside
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/maps_twotone/spec
