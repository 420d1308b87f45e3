# Gain and IIP3 against LO power, a test case

Hand-made figures at two corners, given out of order within slow_hot.

## Last run

make lo_sweep, 2026-12-20, exit 1. The lobuf and twotone benches run with only lo_amp changed.

| Corner | LO power (dBm) | lo_amp (V) | LO at the quad (mV) | Gain (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| typical | -6.0 | 0.2241 | 380.5 | 7.10 | +3.20 |
| typical | +0.0 | 0.4472 | 520.1 | 8.49 | +5.62 |
| typical | +6.0 | 0.8923 | 600.0 | 9.02 | +4.80 |
| slow_hot | +6.0 | 0.8923 | 540.0 | 7.00 | +4.10 |
| slow_hot | -6.0 | 0.2241 | 330.0 | 5.50 | -1.25 |
| slow_hot | +0.0 | 0.4472 | 470.0 | 6.47 | +4.46 |

A dash marks a figure that the run did not produce. What signoff sim judged:

    row lo_drive, missed on the schematic: 330 mV (at least 400) at slow_hot lo_amp=0.2241; 6 values from 330 to 600, 2 outside
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/lo_sweep_lobuf/spec
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/lo_sweep_twotone/spec
