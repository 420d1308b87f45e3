# The model against the transistors

`make model` runs the model bench (cavmix/model.py) at the four locked corners. At each corner it
sweeps the pair, switch, bleeder, follower and sink devices at their drawn sizes, runs the whole
mixer for 40 ns with the 0 dBm LO and a -45 dBm tone for the LO waveform at the quad gates, the
bias levels and the match from the source to the gates, reads the device and kit capacitances,
and then solves the mixer's node equations over the LO period with the periodic power series
(cavmix.series.PeriodicNetwork). The same netlist's two-tone run gives the transistor IIP3. The
transconductor, quad and load come from their extraction, the LO buffer, IF buffer and bias from
their schematics.

The block shares below take one block's distortion alone, the others made linear in the model.
Their IM3 terms add with their phases, so the shares do not add as powers. The noise budget is an
estimate: white sources only, each modulated by its own conductance over the LO period, with
channel noise 4kT(g_m + g_ds), and folded from the first eight LO harmonics.

## Last run

make model, 2026-12-25, exit 0. The model bench at each locked corner: the model's IIP3 and gain against the two-tone run of the same netlist, and the model's noise estimate at 40 MHz.

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Error (dB) | Model gain (dB) | Transistor gain (dB) | C_cs (fF) | LO at the quad (mV) | Model NF, estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 5.29 | 5.62 | 0.33 | 8.71 | 8.49 | 230.4 | 562.2 | 12.72 |
| slow_cold | 3.52 | 3.78 | 0.26 | 9.75 | 9.12 | 233.6 | 545.0 | 11.67 |
| slow_hot | 4.26 | 4.46 | 0.20 | 6.26 | 6.47 | 233.0 | 494.3 | 14.58 |
| fast_cold | 5.42 | 5.24 | 0.19 | 10.61 | 9.98 | 228.8 | 622.1 | 11.30 |

Model noise budget at 40 MHz, share of the output noise power (%):

| Corner | Output (nV/rtHz) | port source resistors | input termination | transconductor pair | quad | RL | bleeders | IF follower |
|---|---|---|---|---|---|---|---|---|
| typical | 10.65 | 5.5 | 5.7 | 27.4 | 9.5 | 4.8 | 40.1 | 7.0 |
| slow_cold | 10.64 | 7.1 | 5.7 | 26.9 | 8.4 | 4.2 | 41.8 | 5.9 |
| slow_hot | 9.94 | 3.6 | 4.8 | 25.7 | 12.0 | 5.8 | 38.1 | 10.1 |
| fast_cold | 11.26 | 7.7 | 6.2 | 27.5 | 7.8 | 4.0 | 41.7 | 5.2 |

IIP3 of each block alone in the model, the others made linear (dBm):

| Corner | transconductor | quad | load | follower |
|---|---|---|---|---|
| typical | 8.97 | 7.15 | 8.21 | 18.86 |
| slow_cold | 7.80 | 5.21 | 6.56 | 16.94 |
| slow_hot | 8.94 | 8.02 | 7.12 | 20.97 |
| fast_cold | 8.63 | 5.95 | 7.60 | 17.08 |

signoff sim output:

    row model_iip3, met on the schematic: 0.32869 dB (at most 2) at typical; 4 values from 0.18545 to 0.32869
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/model/spec
