# Two-tone drift

The long two-tone deck (benches/twotone_long.sp) drives the same two tones as the two-tone deck
(2.440 and 2.460 GHz at -25 dBm each, LO 0 dBm) and runs to 230 ns. `make drift` reads each record
twice: by the two-tone plan over 30 to 80 ns, the specification's window, and by the twotone_long
plan over 180 to 230 ns. The core is the drawn one (transconductor, quad and load extracted), as
in the sign-off. The IF common mode is the mean of if_p and if_n over 5 ns at each end of a window.

| Corner | Gain dB | IIP3 dBm, 30 to 80 ns | IIP3 dBm, 180 to 230 ns | Moved dB | IF common mode drift in each window (mV) |
|---|---|---|---|---|---|
| typical | 8.50 | +5.62 | +4.46 | -1.15 | +5.9, +4.0 |
| slow_cold | 9.13 | +3.78 | +2.71 | -1.07 | +3.7, +3.6 |
| slow_hot | 6.47 | +4.46 | +3.85 | -0.62 | +6.4, +2.6 |
| fast_cold | 10.01 | +5.24 | +4.23 | -1.01 | +4.0, +4.8 |

The IIP3 moves: read after 180 ns it is 0.6 to 1.2 dB lower at every corner, and the whole move
is in the 20 MHz product (at typical -58.9 dBc late against -61.7 dBc early), while the 80 MHz
product moves by under 0.3 dB. The late figures still meet the +2 dBm limit at every corner, with
+2.71 dBm at slow_cold the least.

An earlier run of the same deck on the schematic core (before the layout and the LO buffer
change), with the two-tone plan's 50 ns window started at 30, 55, 80 ... 180 ns, found the 20 MHz
bin settled from 80 ns on; windows started half a 20 MHz period later converge on it as the
drift decays. So the specification's 30 ns of settling reads the IIP3 about 1 dB high on this
circuit, as the extractor's listed miss (test_settling_output_keeps_im3) predicts for a settling
tail that the drift terms cannot follow.

The drift starts when the LO does: the pair's average current changes once the quad switches,
the quad's drains move with it, and the step reaches the follower gates through the 3 pF coupling
caps and returns through the 50 kohm bias resistors, a time constant near 150 ns. It is not
reduced here. A shorter time constant loads the drains (a 15 kohm bias resistor would cost about
0.25 dB of gain, and slow_hot has 0.47 dB in hand) or lowers the coupling ratio; it stays an open
item of the design review.

## Last run

make drift, 2026-12-25, exit 0:

    twotone_long typical: cm_early_start=0.27527, cm_early_end=0.28119, cm_late_start=0.29351, cm_late_end=0.29751, cm_early_v=0.27527, cm_late_v=0.29352, cm_drift_early_mv=5.9177, cm_drift_late_mv=3.9972, gain_db=8.4954, iip3_dbm=4.4645, im3_low_dbc=-58.929, im3_high_dbc=-60.891, iip3_low_dbm=4.4645, iip3_high_dbm=5.4456
    twotone_long slow_cold: cm_early_start=0.22971, cm_early_end=0.23339, cm_late_start=0.24305, cm_late_end=0.24669, cm_early_v=0.22971, cm_late_v=0.24305, cm_drift_early_mv=3.6814, cm_drift_late_mv=3.646, gain_db=9.1305, iip3_dbm=2.7067, im3_low_dbc=-55.413, im3_high_dbc=-57.341, iip3_low_dbm=2.7067, iip3_high_dbm=3.6704
    twotone_long slow_hot: cm_early_start=0.33535, cm_early_end=0.34179, cm_late_start=0.35138, cm_late_end=0.35394, cm_early_v=0.33535, cm_late_v=0.35138, cm_drift_early_mv=6.4405, cm_drift_late_mv=2.5566, gain_db=6.4748, iip3_dbm=3.8472, im3_low_dbc=-57.694, im3_high_dbc=-59.206, iip3_low_dbm=3.8472, iip3_high_dbm=4.6028
    twotone_long fast_cold: cm_early_start=0.22616, cm_early_end=0.23013, cm_late_start=0.24283, cm_late_end=0.24759, cm_early_v=0.22616, cm_late_v=0.24283, cm_drift_early_mv=3.971, cm_drift_late_mv=4.762, gain_db=10.005, iip3_dbm=4.2289, im3_low_dbc=-58.458, im3_high_dbc=-60.697, iip3_low_dbm=4.2289, iip3_high_dbm=5.3484
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/drift/spec
    two-tone plan, 30 to 80 ns, on the same record at typical:
    gain_db = 8.4879
    iip3_dbm = 5.6173
    im3_low_dbc = -61.666
    im3_high_dbc = -61.235
    iip3_low_dbm = 5.8332
    iip3_high_dbm = 5.6173
    two-tone plan, 30 to 80 ns, on the same record at slow_cold:
    gain_db = 9.1174
    iip3_dbm = 3.778
    im3_low_dbc = -57.896
    im3_high_dbc = -57.556
    iip3_low_dbm = 3.9481
    iip3_high_dbm = 3.778
    two-tone plan, 30 to 80 ns, on the same record at slow_hot:
    gain_db = 6.4747
    iip3_dbm = 4.4629
    im3_low_dbc = -58.926
    im3_high_dbc = -59.505
    iip3_low_dbm = 4.4629
    iip3_high_dbm = 4.7526
    two-tone plan, 30 to 80 ns, on the same record at fast_cold:
    gain_db = 9.9841
    iip3_dbm = 5.2378
    im3_low_dbc = -64.149
    im3_high_dbc = -60.476
    iip3_low_dbm = 7.0744
    iip3_high_dbm = 5.2378
