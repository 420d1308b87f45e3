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
