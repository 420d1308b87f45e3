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
| typical | 6.43 | 6.10 | 0.33 | 7.67 | 7.71 | 214.4 | 546.9 | 13.11 |
| slow_cold | 5.56 | 5.13 | 0.43 | 7.27 | 7.30 | 216.2 | 462.2 | 12.58 |
| slow_hot | 4.41 | 4.52 | 0.10 | 7.01 | 7.03 | 216.2 | 527.6 | 14.17 |
| fast_cold | 7.69 | 6.80 | 0.90 | 7.68 | 7.73 | 213.8 | 506.5 | 12.48 |
| fast_cold_low | 6.20 | 5.60 | 0.60 | 7.22 | 7.27 | 214.4 | 476.6 | 12.63 |

Model noise budget at 40 MHz, share of the output noise power (%):

| Corner | Output (nV/rtHz) | port source resistors | input termination | transconductor pair | quad | RL | bleeders | IF follower |
|---|---|---|---|---|---|---|---|---|
| typical | 10.24 | 5.1 | 5.2 | 29.2 | 9.2 | 6.0 | 40.3 | 5.0 |
| slow_cold | 9.69 | 5.7 | 4.6 | 29.0 | 9.0 | 6.2 | 40.1 | 5.4 |
| slow_hot | 10.15 | 3.9 | 5.3 | 28.1 | 11.4 | 6.1 | 39.3 | 6.0 |
| fast_cold | 10.04 | 5.9 | 4.7 | 28.9 | 8.5 | 6.0 | 41.6 | 4.5 |
| fast_cold_low | 9.68 | 5.6 | 4.5 | 28.6 | 8.9 | 6.1 | 41.1 | 5.1 |

IIP3 of each block alone in the model, the others made linear (dBm):

| Corner | transconductor | quad | load | follower |
|---|---|---|---|---|
| typical | 11.58 | 5.67 | 8.02 | 20.66 |
| slow_cold | 12.04 | 2.96 | 8.21 | 16.63 |
| slow_hot | 9.12 | 8.01 | 8.15 | 22.47 |
| fast_cold | 13.38 | 3.29 | 7.68 | 19.95 |
| fast_cold_low | 12.59 | 3.18 | 7.94 | 18.22 |

signoff sim output:

    row model_iip3, met on the schematic: 0.89595 dB (at most 2) at fast_cold; 5 values from 0.10205 to 0.89595
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/model/spec
