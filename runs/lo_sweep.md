# Gain and IIP3 against LO power

`make lo_sweep` runs the lobuf bench and the two-tone bench at the four locked corners with the
LO source stepped from -6 to +6 dBm available in 2 dB steps (lo_amp, the source EMF a side, from
0.2241 to 0.8923 V peak). Everything else is the benches' own stimulus: two tones at 2.440 and
2.460 GHz, -25 dBm each, read over 30 to 80 ns. The transconductor, quad and load come from
their extraction, as in the sign-off.

In the last run, below, the LO buffer limits: 12 dB of LO source power moves the LO at the quad
gates by 4.3 dB at typical (380 to 626 mV peak differential) and by 3.1 dB at slow_cold. The
IIP3 is flat near the nominal 0 dBm. At typical it stays within 0.1 dB of its +5.62 dBm peak
from 0 to +4 dBm, slow_cold and fast_cold peak at -2 dBm and lose 0.6 to 0.7 dB by +6 dBm,
and slow_hot peaks at +2 dBm. The worst IIP3 over the whole sweep is +3.15 dBm (slow_cold,
+6 dBm), still above the specification's +2 dBm. The gain is what limits the LO range: at
slow_hot it falls to 6.07 dB at -2 dBm and under the 6 dB limit below that, where the LO at the
quad is also under the 400 mV of the lo_drive row. The 0 dBm points are the sign-off's own
two-tone and lobuf figures.

An earlier run of the same target (2026-12-24), on the schematic core of the first cut with its
weaker LO buffer, swept four levels at typical only:

| lo_amp (V) | LO at the quad (mV) | Gain (dB) | IIP3 (dBm) |
|---|---|---|---|
| 0.2 | 276.9 | 5.81 | +2.40 |
| 0.3 | 371.3 | 8.08 | +1.19 |
| 0.4472 | 437.9 | 9.05 | +1.18 |
| 0.8 | 479.1 | 9.58 | +1.08 |

At that time the output network set the transistor IIP3 (runs/iip3_attempts.md), and it fell
slowly with LO drive instead of peaking.

## Last run

make lo_sweep, 2026-12-25, exit 1. The lobuf and twotone benches run with only lo_amp changed. LO power is the available power of the 100 ohm differential source, and the LO at the quad is the fundamental of lo_qp - lo_qn, peak.

| Corner | LO power (dBm) | lo_amp (V) | LO at the quad (mV) | Gain (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| typical | -6.0 | 0.2241 | 380.5 | 7.07 | 4.08 |
| typical | -4.0 | 0.2822 | 451.7 | 7.78 | 4.93 |
| typical | -2.0 | 0.3552 | 515.9 | 8.22 | 5.51 |
| typical | +0.0 | 0.4472 | 562.6 | 8.49 | 5.62 |
| typical | +2.0 | 0.563 | 593.5 | 8.65 | 5.62 |
| typical | +4.0 | 0.7088 | 613.6 | 8.75 | 5.53 |
| typical | +6.0 | 0.8923 | 625.9 | 8.81 | 5.39 |
| slow_cold | -6.0 | 0.2241 | 407.4 | 8.23 | 3.23 |
| slow_cold | -4.0 | 0.2822 | 468.7 | 8.68 | 3.63 |
| slow_cold | -2.0 | 0.3552 | 515.4 | 8.96 | 3.81 |
| slow_cold | +0.0 | 0.4472 | 545.3 | 9.12 | 3.78 |
| slow_cold | +2.0 | 0.563 | 563.8 | 9.20 | 3.57 |
| slow_cold | +4.0 | 0.7088 | 574.8 | 9.23 | 3.35 |
| slow_cold | +6.0 | 0.8923 | 580.6 | 9.21 | 3.15 |
| slow_hot | -6.0 | 0.2241 | 324.8 | 4.27 | 3.42 |
| slow_hot | -4.0 | 0.2822 | 387.8 | 5.39 | 3.78 |
| slow_hot | -2.0 | 0.3552 | 447.8 | 6.07 | 4.34 |
| slow_hot | +0.0 | 0.4472 | 494.6 | 6.47 | 4.46 |
| slow_hot | +2.0 | 0.563 | 525.2 | 6.71 | 4.55 |
| slow_hot | +4.0 | 0.7088 | 543.9 | 6.85 | 4.54 |
| slow_hot | +6.0 | 0.8923 | 554.9 | 6.90 | 4.43 |
| fast_cold | -6.0 | 0.2241 | 436.4 | 9.01 | 4.65 |
| fast_cold | -4.0 | 0.2822 | 512.7 | 9.50 | 5.19 |
| fast_cold | -2.0 | 0.3552 | 576.8 | 9.80 | 5.29 |
| fast_cold | +0.0 | 0.4472 | 622.6 | 9.98 | 5.24 |
| fast_cold | +2.0 | 0.563 | 655.6 | 10.10 | 5.11 |
| fast_cold | +4.0 | 0.7088 | 679.1 | 10.18 | 4.93 |
| fast_cold | +6.0 | 0.8923 | 694.0 | 10.23 | 4.69 |

A dash marks a figure that the run did not produce. What signoff sim judged:

    row lo_drive, missed on the schematic: 324.75 mV (at least 400) at slow_hot lo_amp=0.2241; 28 values from 324.75 to 693.95, 3 outside
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/lo_sweep_lobuf/spec
    row conversion_gain, missed on the schematic: 4.2705 dB (at least 6) at slow_hot lo_amp=0.2241; 28 values from 4.2705 to 10.231, 2 outside
    row iip3, met on the schematic: 3.146 dBm (at least 2) at slow_cold lo_amp=0.8923; 28 values from 3.146 to 5.6173
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/lo_sweep_twotone/spec
