# Input match against frequency, a test case

## Last run

make s11, 2026-12-20, exit 0. Differential S11 in dB against 100 ohm, from the sparam bench's .ac.

| Frequency (GHz) | typical | slow_cold |
|---|---|---|
| 2.300 | -25.28 | -23.24 |
| 2.400 | -24.92 | -23.00 |
| 2.500 | -24.57 | -22.76 |

A dash marks a point that the run did not produce. What signoff sim judged:

    row s11, met on the schematic: -22.76 dB (at most -10) at slow_cold; 2 values from -24.57 to -22.76
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/s11/spec
