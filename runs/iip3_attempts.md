# IIP3 attempts on the first circuit

The specification's IIP3 limit is +2 dBm at every corner. The first circuit misses it. This
record keeps the three attempts and the runs that located the distortion. All figures come from
the schematic with estimated wire loads, through the twotone deck (2.440 and 2.460 GHz at -25 dBm
each, 30 ns settling and a 50 ns record), read by `python3 -m cavmix.tones twotone`.

## Attempt 1: the first whole circuit

Quad 24 um, bleeders 208 um at 1.4 mA, RL 500 ohm, pair 2.0 mA, LO buffer delivering 0.50 V peak
differential. `signoff sim signoff/cavmix.toml twotone --corner typical`:
gain 8.14 dB, IIP3 -0.68 dBm (IM3 -48.6 dBc at 20 MHz, -48.8 dBc at 80 MHz).
IM3 fell by 12 dB for each 6 dB less drive (-61.8 dBc at -31 dBm, -83.3 dBc at -37 dBm), so the
figure is a true third-order term, not a floor or clipping.

## Attempt 2: one change at a time, at typical

Scratch runs of the same deck with one edit each to a copy of the netlist. Ideal elements were
used only in these diagnostic copies, never in the IP.

| Change | Gain dB | IIP3 dBm |
|---|---|---|
| none (attempt 1) | 8.14 | -0.70 |
| vgq 50 mV higher / lower | 8.09 / 8.14 | -0.95 / -0.67 |
| bleeder gate 20 mV lower (more bleeder current, output common mode up) | 6.73 | +4.35 |
| bleeder gate 10 mV lower | 7.59 | -0.02 |
| bleeder gate 20 mV higher | 8.56 | -0.78 |
| pair 1.8 mA / 2.2 mA (ib_rep mirror) | 6.82 / 8.48 | +3.89 / -1.19 |
| pair 1.8 mA with bleeders cut to keep the RL drop | 8.34 | -0.10 |
| LO source 0.3 / 0.6 / 0.8 V a side | 6.66 / 8.64 / 8.91 | +0.60 / -0.92 / -1.03 |
| quad 48 um / 64 um | 9.22 / 9.31 | +0.03 / +0.22 |
| quad 64 um / 96 um, with 416 um bleeders | 9.39 / 9.23 | +1.27 / +1.36 |
| quad 64 um, 416 um bleeders, vgq 40 mV lower | 9.48 | +1.66 |
| quad L 0.18 um (32 um wide) | 8.25 | -1.53 |
| bleeders 416 um at the same current | 8.33 | -0.11 |
| RL 400 ohm | 6.26 | +0.93 |

Locating runs, with ideal stand-ins in the diagnostic copy only:

| Copy | Gain dB | IIP3 dBm |
|---|---|---|
| ideal current sources for the bleeders | 9.62 | +0.08 |
| ideal bleeders, ideal RL | 9.63 | +0.06 |
| ideal bleeders, ideal RL, ideal IF buffer (gain 0.82) | 9.75 | +0.37 |
| the same, output common mode 0.24 V higher | 10.18 | +2.19 |
| the same with a 64 um quad, common mode 0.16 V higher | 10.85 | +3.69 |
| ideal linear transconductor, real load | 8.80 | -1.11 |
| ideal linear transconductor, ideal load and IF buffer | 10.70 | +5.06 |
| ideal linear transconductor, ideal load, 64 um quad | 10.96 | +8.89 |

The transconductor is not the limit: a linear one does no better with the real load. The quad
and its output network are. With an ideal load the quad's IM3 falls as its drains sit higher,
and with the real load the PMOS bleeders and the IF buffer cost 3 to 4 dB more. The sizing run
(runs/sizing.txt) predicts +10.3 dBm for the 64 um quad at 0.44 V of LO with the outputs held,
which matches the +8.9 dBm of the ideal-load copy within 1.4 dB, so the gap to the transistor
figure lies in the output network that the analysis leaves out.

## Attempt 3: the circuit as committed

Quad 64 um (the sizing run's width), bleeders 416 um at 1.4 mA, the replicas in the bias and
transconductor cells rescaled to the new quad. From `signoff run signoff/cavmix.toml`:

| Corner | Gain dB (two-tone) | IIP3 dBm |
|---|---|---|
| typical | 9.05 | +1.18 |
| slow_cold | 10.10 | -0.09 |
| slow_hot | 6.16 | +0.82 |
| fast_cold | 10.93 | +0.99 |

The best figure is +1.18 dBm at typical and the worst -0.09 dBm at slow_cold, 2.1 dB short of the
limit. The next step is in the output network: a higher output common mode with the bleeders kept
in saturation, which the first cut cannot give at 1.08 V without cutting the gain at slow_hot,
where it is only 0.2 dB above its own limit.
