# The model against the transistors

`make model` runs the model bench (cavmix/model.py) at the five locked corners. At each corner it
sweeps the pair, switch, bleeder, follower and sink devices at their drawn sizes, and the bleeder
replica with its cascode in the bias block, runs the whole mixer for 40 ns with the 0 dBm LO and a
-45 dBm tone for the LO waveform at the quad gates, the bias levels and the match from the source
to the gates, reads the device and kit capacitances, and then solves the mixer's node equations
over the LO period with the periodic power series (cavmix.series.PeriodicNetwork). The nodes are
both common-source nodes, both outputs (which are the follower gates), both IF outputs, and the
bleeders' gate line vbp with the drain of its replica. The transconductor, quad and load come from
their extraction, the LO buffer, IF buffer and bias from their schematics.

The transistor figure is the settled two-tone IIP3: the two-tone bench's stimulus run to 130 ns on
the same netlist and read over 30 to 130 ns, two cycles of the 20 MHz product, with a constant
for the drift. Both gains are from the port's differential voltage to the IF on the weaker tone.

The block shares below take one block's distortion alone, the others made linear in the model.
Their IM3 terms add with their phases, so the shares do not add as powers. The noise budget is an
estimate: white sources only, each modulated by its own conductance over the LO period, with
channel noise 4kT(g_m + g_ds), and folded from the first eight LO harmonics.

## Last run

make model, 2026-12-25, exit 0. The model bench at each locked corner: the model's IIP3 and gain against the settled two-tone run (30 to 130 ns) of the same netlist, and the model's noise estimate at 40 MHz.

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Error (dB) | Model gain (dB) | Transistor gain (dB) | C_cs (fF) | LO at the quad (mV) | Model NF, estimate (dB) |
|---|---|---|---|---|---|---|---|---|
| typical | 4.82 | 4.73 | 0.09 | 8.73 | 8.75 | 215.4 | 556.0 | 12.59 |
| slow_cold | 3.03 | 2.87 | 0.16 | 9.34 | 9.35 | 217.6 | 541.1 | 11.54 |
| slow_hot | 3.86 | 4.05 | 0.19 | 6.65 | 6.65 | 216.2 | 486.4 | 14.43 |
| fast_cold | 4.81 | 4.56 | 0.26 | 10.29 | 10.32 | 215.3 | 616.9 | 11.17 |
| fast_cold_low | 2.85 | 2.62 | 0.23 | 9.57 | 9.58 | 216.0 | 551.5 | 11.42 |

Model noise budget at 40 MHz, share of the output noise power (%):

| Corner | Output (nV/rtHz) | port source resistors | input termination | transconductor pair | quad | RL | bleeders | IF follower |
|---|---|---|---|---|---|---|---|---|
| typical | 10.85 | 5.7 | 5.9 | 28.3 | 9.8 | 4.9 | 41.0 | 4.4 |
| slow_cold | 10.83 | 7.3 | 5.9 | 27.7 | 8.6 | 4.3 | 42.5 | 3.7 |
| slow_hot | 10.02 | 3.7 | 5.0 | 26.6 | 12.6 | 6.0 | 39.3 | 6.9 |
| fast_cold | 11.57 | 8.0 | 6.4 | 28.3 | 8.0 | 4.1 | 42.4 | 2.9 |
| fast_cold_low | 10.94 | 7.5 | 6.0 | 27.6 | 8.6 | 4.2 | 42.7 | 3.4 |

IIP3 of each block alone in the model, the others made linear (dBm):

| Corner | transconductor | quad | load | follower |
|---|---|---|---|---|
| typical | 9.15 | 7.56 | 7.92 | 19.79 |
| slow_cold | 8.05 | 5.64 | 6.22 | 16.89 |
| slow_hot | 8.98 | 8.29 | 6.90 | 20.52 |
| fast_cold | 8.99 | 6.39 | 7.35 | 19.22 |
| fast_cold_low | 7.96 | 5.76 | 6.55 | 17.83 |

signoff sim output:

    row model_iip3, met on the schematic: 0.25784 dB (at most 2) at fast_cold; 5 values from 0.086642 to 0.25784
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/b_model/spec
