# Two-tone window agreement

The two-tone bench (benches/twotone.sp) runs to 130 ns and writes its whole record. Its post
reads the specification's figures over 30 to 80 ns, and the IIP3 again from 50 ns records
started at 35, 40, 45 and 55 ns and over 30 to 130 ns, two cycles of 20 MHz. The largest
distance of those readings from the 30 to 80 ns IIP3 is window_spread_db. The rows
window_agreement (at most 0.3 dB) and iip3_settled (at least +4 dBm) judge them at every corner,
and `make drift` runs the bench at the five locked corners into this record. A settling tail in
the one-cycle 20 MHz bin turns against the IM3 as the start moves, so it spreads the readings.

## Runs of 2026-12-25

The bench was run one corner at a time (`signoff sim signoff/cavmix.toml twotone --corner
CORNER`), with the transconductor, quad and load extracted and the DC-coupled IF followers.
IIP3 in dBm.

| Corner | Gain (dB) | 30 to 80 ns | From 35 ns | From 40 ns | From 45 ns | From 55 ns | 30 to 130 ns | Spread (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 8.75 | +4.81 | +4.63 | +4.60 | +4.36 | +4.58 | +4.73 | 0.45 |
| slow_cold | 9.35 | +2.96 | +2.80 | +2.76 | +2.49 | +2.68 | +2.87 | 0.47 |
| slow_hot | 6.65 | +4.12 | +4.03 | +4.01 | +3.87 | +3.91 | +4.05 | 0.25 |
| fast_cold | 10.32 | +4.62 | +4.31 | +4.27 | +3.87 | +4.48 | +4.56 | 0.75 |
| fast_cold_low | 9.58 | +2.71 | +2.53 | +2.49 | +2.19 | +2.40 | +2.62 | 0.52 |

window_agreement is missed at every corner but slow_hot, and each time the record from 45 ns
reads lowest. iip3_settled is missed at slow_cold and fast_cold_low, the two cold corners at
1.08 V.

The spread comes from the circuit settling after the LO starts, not from the extractor or the
IF path. A scratch copy of the typical deck run to 250 ns read the IIP3 within 0.01 dB (+4.618 to
+4.626 dBm) from every 50 ns start between 120 and 200 ns, while the starts from 30 to 60 ns
wandered from +4.36 to +4.81 dBm. Between 30 and 60 ns vgq and the quad-gate mean still rise by
0.65 and 1.15 mV (5 ns means). In a second copy the RF tones were switched on at 100 ns, after
the LO had run for 100 ns, and the records started 30 to 70 ns after the RF read +4.58 to
+4.65 dBm, a spread of 0.07 dB, with +4.64 dBm over two cycles.

Those runs were on the circuit before the pair's bias tracked temperature and before the bias
nodes were made to settle inside 30 ns (doc/failures.md, runs/iip3_attempts.md attempt 6). On
the present circuit the spread is 0.08 to 0.13 dB at the five corners and the settled IIP3 at
least +4.52 dBm; the last run below is its record.
## Last run

make drift, 2026-12-25, exit 0:

    twotone typical: gain_db=7.7058, iip3_dbm=6.1291, im3_low_dbc=-62.258, im3_high_dbc=-64.804, iip3_low_dbm=6.1291, iip3_high_dbm=7.4021, iip3_from_35ns_dbm=6.1102, iip3_from_40ns_dbm=6.1054, iip3_from_45ns_dbm=6.084, iip3_from_55ns_dbm=6.0334, iip3_settled_dbm=6.1013, window_spread_db=0.095629
    twotone slow_cold: gain_db=7.2983, iip3_dbm=5.1623, im3_low_dbc=-60.325, im3_high_dbc=-63.585, iip3_low_dbm=5.1623, iip3_high_dbm=6.7927, iip3_from_35ns_dbm=5.1329, iip3_from_40ns_dbm=5.1274, iip3_from_45ns_dbm=5.0873, iip3_from_55ns_dbm=5.0692, iip3_settled_dbm=5.1336, window_spread_db=0.09311
    twotone slow_hot: gain_db=7.0263, iip3_dbm=4.5418, im3_low_dbc=-59.084, im3_high_dbc=-59.553, iip3_low_dbm=4.5418, iip3_high_dbm=4.7766, iip3_from_35ns_dbm=4.5317, iip3_from_40ns_dbm=4.5411, iip3_from_45ns_dbm=4.5242, iip3_from_55ns_dbm=4.4644, iip3_settled_dbm=4.5168, window_spread_db=0.0774
    twotone fast_cold: gain_db=7.7284, iip3_dbm=6.836, im3_low_dbc=-63.672, im3_high_dbc=-68.594, iip3_low_dbm=6.836, iip3_high_dbm=9.297, iip3_from_35ns_dbm=6.7871, iip3_from_40ns_dbm=6.7649, iip3_from_45ns_dbm=6.7391, iip3_from_55ns_dbm=6.7105, iip3_settled_dbm=6.7954, window_spread_db=0.12551
    twotone fast_cold_low: gain_db=7.2663, iip3_dbm=5.6377, im3_low_dbc=-61.275, im3_high_dbc=-65.209, iip3_low_dbm=5.6377, iip3_high_dbm=7.6047, iip3_from_35ns_dbm=5.5957, iip3_from_40ns_dbm=5.5793, iip3_from_45ns_dbm=5.5402, iip3_from_55ns_dbm=5.5082, iip3_settled_dbm=5.5994, window_spread_db=0.12951
    row conversion_gain, met on the schematic: 7.0263 dB (at least 6) at slow_hot; 5 values from 7.0263 to 7.7284
    row iip3, met on the schematic: 4.5418 dBm (at least 2) at slow_hot; 5 values from 4.5418 to 6.836
    row window_agreement, met on the schematic: 0.12951 dB (at most 0.3) at fast_cold_low; 5 values from 0.0774 to 0.12951
    row iip3_settled, met on the schematic: 4.5168 dBm (at least 4) at slow_hot; 5 values from 4.5168 to 6.7954
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/drift/spec
