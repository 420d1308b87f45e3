# The model on the planted quad fault

`make fault_model` copies the project, applies tests/faults/quad_long_gates.patch (the quad's
gates netlisted and drawn at 0.26 um instead of 0.13 um), rebuilds the netlists and the extracted
core, and runs the model bench at the four locked corners. The model reads the switch from the
drawn quad, so it sees the longer gates in its device sweeps and capacitances, and the weaker LO
that they leave in its LO run.

Against the unpatched run (runs/model.md, the same day) the model's figures move as follows. C_cs
rises by 36 to 39 fF, from 229 to 234 fF to 267 to 272 fF, and the LO at the quad gates falls by
76 to 86 mV. The model's IIP3 falls by 1.55 dB at typical, 2.10 dB at slow_cold, 2.19 dB at
slow_hot and 0.70 dB at fast_cold, and its gain by 0.21 to 1.52 dB. The quad's share falls most:
alone it gives +6.09 dBm at typical against +7.15 dBm unpatched. The transistors fall further, by
1.17 to 3.36 dB, so the model's error grows to 0.48 to 1.00 dB, still inside the 2 dB of the
model row. With the fault the transistor IIP3 at slow_cold is +0.42 dBm, so the iip3 row fails
as well as the converts row that the fault names (runs/faults.md).

## Last run

make fault_model, 2026-12-25, exit 0. The model bench at each locked corner: the model's IIP3 and gain against the two-tone run of the same netlist, and the model's noise estimate at 40 MHz.

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Error (dB) | Model gain (dB) | Transistor gain (dB) | C_cs (fF) | LO at the quad (mV) | Model NF, estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 3.74 | 3.06 | 0.68 | 8.16 | 7.92 | 266.6 | 480.9 | 13.12 |
| slow_cold | 1.42 | 0.42 | 1.00 | 9.21 | 8.56 | 269.5 | 467.8 | 11.98 |
| slow_hot | 2.07 | 1.59 | 0.48 | 4.74 | 4.97 | 272.3 | 418.3 | 15.65 |
| fast_cold | 4.72 | 4.07 | 0.66 | 10.40 | 9.76 | 266.5 | 536.1 | 11.48 |

Model noise budget at 40 MHz, share of the output noise power (%):

| Corner | Output (nV/rtHz) | port source resistors | input termination | transconductor pair | quad | RL | bleeders | IF follower |
|---|---|---|---|---|---|---|---|---|
| typical | 10.47 | 4.9 | 5.1 | 24.0 | 13.1 | 4.9 | 40.7 | 7.2 |
| slow_cold | 10.37 | 6.5 | 5.2 | 24.1 | 11.7 | 4.3 | 42.2 | 6.2 |
| slow_hot | 9.45 | 2.7 | 3.7 | 19.4 | 17.9 | 6.0 | 39.2 | 11.1 |
| fast_cold | 11.22 | 7.3 | 5.9 | 25.4 | 10.4 | 4.0 | 41.9 | 5.2 |

IIP3 of each block alone in the model, the others made linear (dBm):

| Corner | transconductor | quad | load | follower |
|---|---|---|---|---|
| typical | 9.73 | 6.09 | 9.67 | 19.42 |
| slow_cold | 9.03 | 3.71 | 8.10 | 17.49 |
| slow_hot | 9.09 | 5.08 | 9.79 | 22.52 |
| fast_cold | 10.16 | 5.74 | 8.64 | 17.29 |

signoff sim output:

    row model_iip3, met on the schematic: 0.99793 dB (at most 2) at slow_cold; 4 values from 0.47776 to 0.99793
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/model/spec
