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

## Attempt 4: the corners repair

Scratch copies of the committed circuit, each edited in its netlists and run through the
twotone and headroom decks at the four locked corners (`signoff sim signoff/cavmix.toml
twotone headroom`, schematic). Each row adds to the one above it unless it says otherwise.
Gain and IIP3 are given as typical / slow_cold / slow_hot / fast_cold.

| Copy | Change | Gain dB | IIP3 dBm | Rows missed |
|---|---|---|---|---|
| A | bleeders 832 um with their replica scaled, RL 6.6 um, 0.9 pF cap_cmim from each output to vdd, LO buffer loads 20 % higher, vgq leg 25 % less current | 8.43 / 9.27 / 6.05 / 9.66 | +2.75 / +1.96 / +1.93 / +0.32 | iip3 at three corners, pair current 11 % at fast_cold, bleeder 28 mV at slow_hot |
| Ca | NMOS mirror with narrow mirror devices and wide cascodes, PMOS mirror twice as wide at L = 0.5 um, MGB 0.35 um, MSB 0.75 um, replica drain resistor R2 8 um, IF sinks 240 um | 8.72 / 9.37 / 6.26 / 10.48 | +4.26 / +2.44 / +2.72 / +3.62 | pair current, bleeder, sink and LO tail headroom |
| Cb | Ca with bleeders 1248 um | 8.65 / 9.27 / 6.27 / 10.35 | +4.58 / +2.78 / +3.22 / +3.82 | pair current 13.7 % at fast_cold, bleeder 61 mV at slow_hot, sink 45 mV at fast_cold, LO tail 27 mV at slow_hot |
| Da | 1:4 replica with MR1 centred at 17.2 um, LO buffer common mode from vgq with 96 um inputs and a 224 um tail, IF sinks 320 um, RL 7.0 um, MGB 0.38 um | 8.45 / 8.90 / 6.15 / 10.09 | +3.06 / +1.10 / +1.01 / +3.71 | iip3 at two corners, bleeder 17 mV at slow_hot |
| Ea | MR1 16.8 um, PMOS mirror at L = 1 um, RL 6.6 um, bleeder replica 1:12.2 | 8.35 / 9.09 / 6.23 / 9.89 | +4.65 / +3.36 / +3.15 / +4.67 | bleeder 51 mV at slow_hot |
| Eb | Ea with the 1:13 replica of Cb | 8.17 / 8.88 / 5.97 / 9.73 | +3.45 / +2.29 / +1.68 / +3.87 | conversion gain and bleeder at slow_hot |
| Fa | Ea with a 1:11.8 bleeder replica, LO buffer loads 3.3 um, MGB 0.4 um, MSB 0.75 um | 8.54 / 9.26 / 6.52 / 10.06 | +5.16 / +3.55 / +3.88 / +4.61 | bleeder 70 mV at slow_hot |
| Fb | Fa with RL 6.8 um and a 1:12 replica | 8.69 / 9.40 / 6.66 / 10.20 | +4.94 / +3.31 / +3.70 / +4.34 | bleeder 67 mV at slow_hot |
| Ga | Fa with a 1:11.3 bleeder replica (1.25 mA) | 8.60 / 9.33 / 6.59 / 10.12 | +5.40 / +3.66 / +4.12 / +4.77 | none |
| Gb | Ga with MGB 0.38 um | 8.61 / 9.34 / 6.59 / 10.12 | +5.37 / +3.65 / +4.07 / +4.87 | none, but MP5 leaves saturation at slow_hot |

Da shows the trap that DR-1 describes from the other side. Centring the replica cut the pair
current by 5 % while the bleeders kept theirs, so RL's share of the current fell by a quarter and
the bleeders ran into triode at both 1.08 V corners, costing 2.6 dB of IIP3 there. Every later step
lowers the bleeder current instead, which both lifts the RL drop and improves IIP3.

Ga is committed. The gain spread is still 3.5 dB (6.59 at slow_hot to 10.12 at fast_cold), so the
worst corner sits at +3.66 dBm, short of the +5 dBm that a 2.5 dB spread would allow. Narrowing
the spread needs a gain that tracks the rppd corner and is not attempted here.

## Attempt 5: the drawn core

The same decks with the transconductor, quad and load simulated from Magic's extraction
(capacitance only, fingers merged by tools/merge_fingers.py; runs/extraction.md), the other
three blocks from their schematics. Scratch copies as in attempt 4, through `signoff sim
signoff/cavmix.toml convert twotone lobuf headroom`, 2026-12-25. Each row adds to the one
above it.

| Copy | Change | Gain dB | IIP3 dBm | Rows missed |
|---|---|---|---|---|
| Ga drawn | Ga with the three blocks extracted | single tone 8.30 / 9.17 / 6.07 / 9.96 | not run | LO drive 410 mV at slow_hot, gain margin 0.07 dB |
| E2 | LO buffer loads 3.9 um (270 ohm), tail 64 copies (3.2 mA), LO input AC coupled inside the buffer | two-tone 8.43 / 9.08 / 6.42 / 9.93 | +5.49 / +3.58 / +4.50 / +4.63 | sink 49.6 mV at fast_cold |
| E6 | IF sinks 400 um with their diode 40 um, MSB 0.7 um | as E2 | as E2 | ct overshoot 17 to 26 mV at power-up |
| E8 | vgq leg at 75 uA (MP5 24 fingers, MQR 6.4 um, MGB 0.8 um), no decoupling cap on vgq | not run | not run | LO tail 39 mV at slow_hot |
| E11 | LO tail unit at half density (MLO two 4 um fingers, tail 128 fingers) | not run | not run | none; pair margin 7 mV at fast_cold |
| E12 | MGB 0.75 um | two-tone 8.49 / 9.12 / 6.47 / 9.98 | +5.62 / +3.78 / +4.46 / +5.24 | none |

E12 is committed; its two-tone figures are those of the full `signoff run` of 2026-12-25 on the
extracted core. The worst corner is +3.78 dBm at slow_cold, 1.78 dB over the limit, and slow_hot
keeps 0.47 dB of gain margin. runs/drift.md reads the same records later and finds the IIP3
lower once the IF coupling network has settled.

## Attempt 6: settled IIP3 of +4 dBm at every corner

The target of this attempt is the settled IIP3, read over the 100 ns record from 30 to 130 ns
with a constant drift term, at least +4 dBm at the five locked corners, with the IIP3 read from
record starts of 30 to 55 ns within 0.3 dB of each other. Starting point: the followers DC coupled
and the LO buffer's bias resistors at 5 kohm (committed), where the design review's probe read
+4.68 / +2.81 / +4.01 / +4.51 / +2.56 dBm settled (typical, slow_cold, slow_hot, fast_cold,
fast_cold_low). Scratch copies of build/netlist/cavmix_bias.spice (and of cavmix_lobuf.spice for
W11), extracted core, through `signoff sim signoff/cavmix.toml convert headroom lobuf` and the
two-tone deck run to 130 ns, 2026-12-25. Each copy adds to the one above it unless it says
otherwise. Gains are single tone (convert) in the order above; IIP3 is settled.

| Copy | Change | Gain dB | Settled IIP3 dBm | Rows missed |
|---|---|---|---|---|
| D0 | DC-coupled followers, 5 kohm LO bias (committed) | 9.10 / 9.79 / 6.93 / 10.75 / 10.00 | not run | quad 33.6 mV at fast_cold_low |
| W1 | pref from a degenerated leg: MN2 48 fingers on rppd 1 x 15 um; bleeder replica sunk by a 1:4.7 copy of the pair's replica | 9.08 / 9.09 / 7.65 / 9.63 / 9.08 | not run | not run |
| W2 | W1 with the LO tail and IF sinks on the fixed reference | 9.10 / 9.34 / 7.40 / 9.95 / 9.38 | not run | not run |
| W3 | W1 with rhigh 1 x 1.4 um and rppd 1 x 7.5 um in MN2's source | 8.77 / 8.21 / 7.72 / 8.67 / 8.16 | slow_cold +3.65, slow_hot +2.21, fast_cold_low +3.76 | quad -29 mV and the vgq leg's PMOS -46 mV at slow_hot |
| W4 | W3 with ib_rep cut to 136 fingers (pair 1.6 mA at typical) | 8.13 / 7.55 / 7.42 / 7.94 / 7.47 | +5.57 / +4.20 / +3.68 / +5.10 / +4.35 | quad 4 mV, vgq leg -46 mV at slow_hot |
| W5 | W4 with the vgq leg cut to 20 fingers | not run | slow_cold +3.88, slow_hot +4.06 | quad 21 mV, vgq leg -15 mV at slow_hot |
| W6 | W4 with the vgq leg on a fixed mirror (pfix) | not run | slow_cold +4.53, slow_hot +4.16, fast_cold_low +4.81 | quad 27 mV at slow_hot |
| W7 | W6 with the bleeders at the pair current less a fixed 0.6 mA | not run | slow_cold +4.71, slow_hot +1.63, fast_cold_low +5.17 | bleeder 33 mV at slow_hot |
| W8 | bleeders at 0.8 of the pair current less 0.28 mA | not run | slow_cold +4.41, slow_hot +2.48, fast_cold_low +4.72 | bleeder 48 mV at slow_hot |
| W9 | bleeders at 0.705 of the pair current less 0.17 mA | 8.11 / 7.64 / 7.49 / 8.03 / 7.56 | +5.52 / +4.66 / +4.19 / +5.97 / +5.05 | LO tail 38 mV at slow_hot; record starts spread 0.27 to 0.61 dB |
| W10 | W9 with the bleeder replica and its copy doubled (MPR 1:5.7), and the vgq leg doubled (150 uA) | 8.12 / 7.65 / 7.50 / 8.04 / 7.57 | +5.77 / +4.94 / +4.15 / +6.47 / +5.38 | LO tail 38 mV at slow_hot; record starts spread 0.11 to 0.24 dB |
| W11 | W10 with the LO tail on the fixed mirror | not run | slow_cold +5.13, slow_hot +3.91, fast_cold_low +5.68 | record starts spread 0.33 and 0.44 dB at slow_cold and fast_cold_low |
| W12 | W10 with the LO tail unit at a third of the first cut's density (MLO three fingers, tail 192) | not run | slow_cold +5.05, slow_hot +4.13, fast_cold_low +5.51 | none at the corners run |

| W13 | W12 with MC0 at 8 fingers instead of 48, for MC0's VDS at ff and 85 C | not run | not run | quad 45.2 mV and the vgq leg's PMOS -0.6 mV at slow_hot: MN0's VDS no longer matched MN1's, and the pair current rose |
| W14 | W12 with R1 1 um, MC2 144 fingers, MP1 134 fingers | not run | +5.89 / +5.11 / +4.16 / +6.70 / +5.57 | record starts spread 0.36 dB at fast_cold |
| W15 | W12 with R1 1 um, MN2 24 fingers on rhigh 1 x 1.05 um and rppd 1 x 5.5 um, MC2 48 fingers | not run | +5.82 / +4.97 / +4.28 / +6.55 / +5.38 | record starts spread 0.32 dB at fast_cold; bleeder replica 20 mV into triode at ff, 1.32 V, 85 C |
| W16 | W15 with R2 5.6 um and MP1 130 fingers | not run | +6.13 / +5.17 / +4.54 / +6.86 / +5.64 | record starts spread 0.38 dB at fast_cold |
| W17 | W16 with the LO buffer's input biased from a leg of its own | not run | fast_cold +6.86 | record starts spread 0.39 dB at fast_cold |
| W18 | W16 with a second replica stack on ct (MRB1, MRB2, fed by MP1B) | 8.08 / 7.80 / 7.31 / 8.22 / 7.75 | +6.10 / +5.13 / +4.52 / +6.80 / +5.60 | none at the locked corners; record starts spread 0.08 to 0.13 dB |

W18 is committed. Its two-tone gain is 7.71 / 7.30 / 7.03 / 7.73 / 7.27 dB and its supply power
10.45 mW at typical. The worst corner is slow_hot at +4.52 dBm settled: the +4 dBm target is met
at every locked corner, the +5 dBm aim is not. Two crossings at 1.08 V and 85 C with the highest
resistors stay under +4 dBm (runs/crossings.md).
