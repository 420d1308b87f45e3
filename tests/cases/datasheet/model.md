# A model record for the tests

## Last run

make model, 2026-12-21, exit 0. Test case.

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Error (dB) | Model gain (dB) | Transistor gain (dB) | C_cs (fF) | LO at the quad (mV) | Model NF, estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 5.29 | 5.62 | 0.33 | 8.71 | 8.49 | 230.4 | 562.2 | 12.72 |
| slow_hot | 4.26 | 4.46 | 0.20 | 6.26 | 6.47 | 233.0 | 494.3 | 14.58 |

Model noise budget at 40 MHz, share of the output noise power (%):

| Corner | Output (nV/rtHz) | port source resistors | input termination | transconductor pair | quad | RL | bleeders | IF follower |
|---|---|---|---|---|---|---|---|---|
| typical | 10.65 | 5.5 | 5.7 | 27.4 | 9.5 | 4.8 | 40.1 | 7.0 |
| slow_hot | 9.94 | 3.6 | 4.8 | 25.7 | 12.0 | 5.8 | 38.1 | 10.1 |

signoff sim output:

    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/model/spec
