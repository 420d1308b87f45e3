# Compression at typical

`make compression` runs the convert deck at typical (tt, 1.2 V, 27 C) with the single RF tone at
2.440 GHz swept from -30 to +6 dBm available, LO 0 dBm, and fits the 40 MHz IF fundamental and the
port voltage over the deck's record, 15 to 40 ns. Its last run, below, is of the drawn core
(transconductor, quad and load extracted): the small-signal gain is 8.83 dB, 1 dB down at
-7.8 dBm available (interpolated between -9 and -7.5 dBm), and the IF output peaks at 555 mV peak
differential at 0 dBm and falls to 364 mV at +6 dBm, 3.7 dB lower. The conversion rows fall under
their 6 dB limit from -4.5 dBm up, so `signoff sim` and the make target exit 1.

The tables that follow come from an earlier run of the same target on the schematic core, before
the layout and the LO buffer change (2026-12-25), and from scratch copies of its deck; the
gains differ from the last run's by under 0.1 dB up to -9 dBm and by up to 1.0 dB in deep
compression. The mechanism was not examined again on the drawn core.

| RF level (dBm) | Port (mV) | IF fundamental (mV) | Gain (dB) | Compression (dB) | HD3 (dBc) | Pair current (mA) |
|---|---|---|---|---|---|---|
| -30.0 | 14.1 | 39.1 | 8.88 | 0.00 | -87.6 | 4.09 |
| -27.0 | 19.9 | 55.3 | 8.88 | 0.00 | -81.4 | 4.09 |
| -24.0 | 28.1 | 78.0 | 8.87 | 0.01 | -75.1 | 4.09 |
| -21.0 | 39.7 | 110.1 | 8.86 | 0.02 | -68.9 | 4.10 |
| -18.0 | 56.1 | 155.1 | 8.84 | 0.04 | -62.6 | 4.12 |
| -15.0 | 79.2 | 217.9 | 8.79 | 0.09 | -55.5 | 4.14 |
| -12.0 | 111.8 | 303.3 | 8.67 | 0.21 | -45.0 | 4.20 |
| -10.5 | 132.9 | 353.4 | 8.49 | 0.39 | -38.6 | 4.24 |
| -9.0 | 158.0 | 404.5 | 8.16 | 0.72 | -32.7 | 4.30 |
| -7.5 | 187.8 | 452.5 | 7.64 | 1.24 | -27.6 | 4.38 |
| -6.0 | 223.1 | 491.2 | 6.86 | 2.02 | -23.4 | 4.47 |
| -4.5 | 265.2 | 515.5 | 5.78 | 3.10 | -20.4 | 4.60 |
| -3.0 | 315.1 | 531.5 | 4.54 | 4.34 | -18.7 | 4.74 |
| -1.5 | 374.5 | 542.5 | 3.22 | 5.66 | -18.2 | 4.92 |
| +0.0 | 445.1 | 538.7 | 1.66 | 7.22 | -18.8 | 5.11 |
| +1.5 | 529.0 | 509.7 | -0.32 | 9.20 | -20.7 | 5.32 |
| +3.0 | 629.0 | 455.8 | -2.80 | 11.68 | -24.9 | 5.54 |
| +4.5 | 747.9 | 389.3 | -5.67 | 14.55 | -44.4 | 5.76 |
| +6.0 | 889.2 | 326.1 | -8.71 | 17.59 | -24.4 | 5.96 |

The pair current is the sum of both transconductor devices, averaged over the record. The
small-signal gain is 8.88 dB. It is 1 dB down at -8.2 dBm available (interpolated between -9
and -7.5 dBm), so the input P1dB is -8.2 dBm with about 430 mV peak differential at the IF
load. The output still folds back: it peaks at 542 mV at -1.5 dBm and falls to 326 mV at
+6 dBm, 4.4 dB lower. The sweep takes the conversion rows under their 6 dB limit from
-4.5 dBm up, so `signoff sim` and the make target exit 1.

## Why the output folds back

Scratch copies of the deck recorded the quad's drains (out_p, out_n), the common-source nodes,
the IF follower gates and outputs, and VDS - VDSAT of the pair, the quad, the bleeders and the
IF followers and sinks, at eight levels. They reproduce the sweep's gain within 0.01 dB. The
core column is the 40 MHz fundamental between the quad's drains, before the followers.

| RF level (dBm) | Core (mV) | IF (mV) | Drain CM (V) | Follower gate CM (V) | IF CM (V) | Lowest IF node (V) | Sink margin (V) | Least follower current (mA) |
|---|---|---|---|---|---|---|---|---|
| -25 | 86 | 70 | 0.865 | 0.773 | 0.266 | 0.229 | +0.088 | 0.43 |
| -12 | 378 | 303 | 0.842 | 0.753 | 0.250 | 0.096 | -0.045 | 0.29 |
| -9 | 521 | 404 | 0.820 | 0.734 | 0.238 | 0.042 | -0.098 | 0.15 |
| -6 | 691 | 491 | 0.780 | 0.700 | 0.224 | 0.010 | -0.129 | 0.017 |
| -3 | 827 | 531 | 0.725 | 0.652 | 0.210 | 0.006 | -0.134 | 0.001 |
| 0 | 885 | 539 | 0.659 | 0.596 | 0.187 | 0.005 | -0.136 | 0.000 |
| +3 | 884 | 456 | 0.582 | 0.529 | 0.152 | 0.003 | -0.138 | 0.000 |
| +6 | 810 | 326 | 0.501 | 0.459 | 0.112 | 0.001 | -0.139 | 0.000 |

The IF followers set both the compression point and the fold-back. Their outputs sit at only
0.27 V, so each side can swing down about 0.27 V before the sink leaves saturation and the node
reaches ground. The sinks enter triode at the IF trough from -12 dBm, the followers cut off at
the trough from -6 dBm, and the IF output then clips near 2 x 0.27 V = 540 mV peak
differential. At -6 dBm the core is 0.9 dB compressed while the IF output is 2.0 dB compressed.

The fold-back comes from the transconductor's rectified current acting through the followers'
AC coupling. The pair's average current rises from 4.09 to 5.96 mA with drive while the
bleeders' average current stays at 1.29 to 1.41 mA a side, so the whole increase flows in RL and pulls the drain
common mode from 0.865 to 0.501 V. That step reaches the follower gates through the 45 um
coupling capacitors at once, but the rhigh bias resistors (about 46 kohm against 3 pF) return
the gates to vifb with a time constant of the order of 150 ns. During the 15 to 40 ns record
the follower outputs are therefore 150 mV lower at +6 dBm (0.112 V against 0.266 V), and the
clipped swing shrinks with them. A 400 ns run at +6 dBm shows the recovery:

| Window (ns) | Follower gate CM (V) | IF CM (V) | Drain CM (V) | Core (mV) | IF (mV) |
|---|---|---|---|---|---|
| 15 to 40 | 0.459 | 0.112 | 0.501 | 810 | 326 |
| 100 to 125 | 0.556 | 0.142 | 0.468 | 688 | 414 |
| 200 to 225 | 0.653 | 0.191 | 0.465 | 681 | 479 |
| 375 to 400 | 0.745 | 0.252 | 0.464 | 679 | 527 |

Once settled, the IF output at +6 dBm is 527 mV, within 0.3 dB of the sweep's 542 mV peak, so
the settled output limits rather than falls. Most of the 4.4 dB fold-back in the first table is
the deck's 15 ns of settling meeting the followers' slow coupling network. The core itself folds back mildly. With
the drains at 0.15 V at the IF trough, the quad (VDS - VDSAT down to -0.34 V) and the pair
(down to -0.37 V) are deep in triode. Its fundamental, 885 mV at 0 dBm, is 810 mV at +6 dBm in
the deck's record and 679 mV once the drain common mode has settled to 0.464 V.

## Last run

make compression, 2026-12-25, exit 1:

    convert typical rf_amp=0.01414: supply_a=-0.0092212, supply_v=1.2, power_mw=11.065, gain_db=8.8335, if_mv=38.834, port_mv=14.045, lo_mv=0.06342, hd2_dbc=-83.652, hd3_dbc=-87.622
    convert typical rf_amp=0.01998: supply_a=-0.0092226, supply_v=1.2, power_mw=11.067, gain_db=8.8309, if_mv=54.856, port_mv=19.846, lo_mv=0.06337, hd2_dbc=-83.691, hd3_dbc=-81.466
    convert typical rf_amp=0.02822: supply_a=-0.0092255, supply_v=1.2, power_mw=11.07, gain_db=8.8257, if_mv=77.433, port_mv=28.031, lo_mv=0.06328, hd2_dbc=-83.75, hd3_dbc=-75.385
    convert typical rf_amp=0.03986: supply_a=-0.0092315, supply_v=1.2, power_mw=11.078, gain_db=8.8156, if_mv=109.24, port_mv=39.593, lo_mv=0.063114, hd2_dbc=-84.14, hd3_dbc=-69.507
    convert typical rf_amp=0.0563: supply_a=-0.0092435, supply_v=1.2, power_mw=11.092, gain_db=8.7948, if_mv=153.93, port_mv=55.922, lo_mv=0.062792, hd2_dbc=-84.027, hd3_dbc=-63.391
    convert typical rf_amp=0.07952: supply_a=-0.0092667, supply_v=1.2, power_mw=11.12, gain_db=8.7511, if_mv=216.32, port_mv=78.983, lo_mv=0.062103, hd2_dbc=-88.426, hd3_dbc=-56.938
    convert typical rf_amp=0.1123: supply_a=-0.0093094, supply_v=1.2, power_mw=11.171, gain_db=8.6462, if_mv=301.8, port_mv=111.53, lo_mv=0.060065, hd2_dbc=-70.998, hd3_dbc=-48.365
    convert typical rf_amp=0.1335: supply_a=-0.0093374, supply_v=1.2, power_mw=11.205, gain_db=8.5131, if_mv=353.28, port_mv=132.58, lo_mv=0.057397, hd2_dbc=-64.732, hd3_dbc=-41.662
    convert typical rf_amp=0.1587: supply_a=-0.0093641, supply_v=1.2, power_mw=11.237, gain_db=8.2266, if_mv=406.29, port_mv=157.58, lo_mv=0.053548, hd2_dbc=-58.607, hd3_dbc=-34.984
    convert typical rf_amp=0.1886: supply_a=-0.0093891, supply_v=1.2, power_mw=11.267, gain_db=7.728, if_mv=455.8, port_mv=187.23, lo_mv=0.048764, hd2_dbc=-50.368, hd3_dbc=-29.333
    convert typical rf_amp=0.2241: supply_a=-0.0094253, supply_v=1.2, power_mw=11.31, gain_db=6.9822, if_mv=496.87, port_mv=222.4, lo_mv=0.042353, hd2_dbc=-47.089, hd3_dbc=-24.731
    convert typical rf_amp=0.2664: supply_a=-0.009491, supply_v=1.2, power_mw=11.389, gain_db=5.9476, if_mv=524.14, port_mv=264.28, lo_mv=0.034788, hd2_dbc=-45.773, hd3_dbc=-21.426
    convert typical rf_amp=0.3166: supply_a=-0.0095892, supply_v=1.2, power_mw=11.507, gain_db=4.728, if_mv=541.17, port_mv=314, lo_mv=0.026325, hd2_dbc=-46.367, hd3_dbc=-19.532
    convert typical rf_amp=0.3763: supply_a=-0.0097153, supply_v=1.2, power_mw=11.658, gain_db=3.4265, if_mv=553.68, port_mv=373.2, lo_mv=0.016195, hd2_dbc=-38.823, hd3_dbc=-18.858
    convert typical rf_amp=0.4472: supply_a=-0.0098632, supply_v=1.2, power_mw=11.836, gain_db=1.9501, if_mv=555.26, port_mv=443.6, lo_mv=0.010981, hd2_dbc=-33.262, hd3_dbc=-19.261
    convert typical rf_amp=0.5315: supply_a=-0.010026, supply_v=1.2, power_mw=12.031, gain_db=0.11984, if_mv=534.79, port_mv=527.46, lo_mv=0.0051299, hd2_dbc=-31.458, hd3_dbc=-20.788
    convert typical rf_amp=0.6317: supply_a=-0.010197, supply_v=1.2, power_mw=12.237, gain_db=-2.1587, if_mv=489.28, port_mv=627.32, lo_mv=0.010438, hd2_dbc=-32.86, hd3_dbc=-24.056
    convert typical rf_amp=0.7508: supply_a=-0.010369, supply_v=1.2, power_mw=12.443, gain_db=-4.8417, if_mv=427.32, port_mv=746.17, lo_mv=0.025409, hd2_dbc=-40.238, hd3_dbc=-32.973
    convert typical rf_amp=0.8923: supply_a=-0.010532, supply_v=1.2, power_mw=12.639, gain_db=-7.7516, if_mv=363.55, port_mv=887.46, lo_mv=0.027513, hd2_dbc=-37.127, hd3_dbc=-28.902
    row converts_typical, missed on the schematic: -7.7516 dB (at least 6) at typical rf_amp=0.8923; 19 values from -7.7516 to 8.8335, 8 outside
    row converts, missed on the schematic: -7.7516 dB (at least 6) at typical rf_amp=0.8923; 19 values from -7.7516 to 8.8335, 8 outside
    row supply_power, met on the schematic: 12.6386 mW (at most 16) at typical rf_amp=0.8923; 19 values from 11.065 to 12.639
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/compression/spec
