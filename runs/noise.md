# Noise figure estimate

The DSB noise figure of cavmix is an estimate from .noise at frozen LO phases, because ngspice
has no periodic noise analysis and its devices are silent in transient. The noise bench
(cavmix/noise.py) first runs the whole mixer for 15 ns with the 0 dBm LO and no RF, and reads the
quad gate voltages lo_qp and lo_qn at 16 phases of the next LO period. For each phase the LO buffer
is taken out and the quad gates are held at those voltages by DC sources, each through an rppd of
the LO buffer's drain resistor size (w=4u l=3.9u), so the LO nets keep a real source impedance and
its noise. The RF port and IF load are taken from the mixer fixture (benches/mixer.inc) with the
two changes below. .noise and .ac then run at 20, 40, 60 and 80 MHz.

The output noise density is averaged over the 16 phases and split by the block and device kind
that each noisy device sits in. The conversion gain G is the first Fourier coefficient, over the
phases, of the gain from the differential source EMF to the IF output. The noise figure is the
total output noise over 2 |G|^2 4kT0 (100 ohm) with T0 = 290 K, that is, over the source noise
converted from the signal and image bands alone. The phase average of the source resistors' own
part is larger, because it also folds in their noise from the other LO harmonics.

The estimate assumes quasi-static switching, noise sources that are white over every LO harmonic
that folds into the IF, and a flicker corner below the IF. The frozen decks differ from the mixer
fixture in two ways. The port's 50 ohm resistors are set to 290 K (dtemp) at every corner, as the
noise figure's definition takes the source. The DC blocks are raised from 20 pF to 10 nF, because
.noise sees the RF side at the IF, where 20 pF is 200 ohm, while at 2.4 GHz it is a short. With the
fixture's 20 pF the same decks gave 20.2 dB at typical (a scratch run, not kept), since the gain
from the EMF at the IF drops by 7 dB.

## Results

Run: `signoff sim signoff/cavmix.toml noise --corner typical,slow_cold,slow_hot,fast_cold -j 2
--out build/signoff/noise_run`, on 2026-12-25, exit 0. The transconductor, quad and load are
simulated from their extraction (merged fingers), the LO buffer, IF buffer and bias from their
schematics, with no mismatch. Each corner took about 12 s. The specification's stretch limit is
12 dB. It is missed at typical and slow_hot.

| Figure | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| DSB NF at 40 MHz (dB, estimate) | 12.83 | 11.85 | 14.56 | 11.50 |
| DSB NF at 20 MHz (dB, estimate) | 13.32 | 12.31 | 15.13 | 11.93 |
| DSB NF at 80 MHz (dB, estimate) | 12.66 | 11.70 | 14.36 | 11.36 |
| Conversion gain from the source EMF, frozen phases (dB) | 3.65 | 4.67 | 1.31 | 5.50 |
| Conversion gain from the port, frozen phases (dB) | 9.66 | 10.34 | 7.69 | 11.18 |
| Conversion gain from the port, convert bench (dB) | 8.83 | 9.54 | 6.74 | 10.41 |
| Total output noise at 40 MHz (nV/rtHz, differential) | 11.94 | 11.99 | 11.12 | 12.67 |

The convert bench's gains are those of the README's results table; a convert run at typical on
this tree gave the same 8.83 dB.

## Budget at 40 MHz

Share of the phase-averaged output noise power, with the output noise density in nV/rtHz.

| Contributor | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| Port source resistors, 2 x 50 ohm at 290 K | 5.4 % (2.77) | 6.8 % (3.13) | 3.6 % (2.10) | 7.4 % (3.45) |
| Input termination rppd (cavmix_gm) | 5.5 % (2.81) | 5.5 % (2.81) | 4.8 % (2.44) | 6.0 % (3.10) |
| Transconductor pair and replica (cavmix_gm) | 29.6 % (6.50) | 28.8 % (6.43) | 29.5 % (6.04) | 28.7 % (6.79) |
| Switching quad | 4.8 % (2.62) | 4.1 % (2.42) | 6.1 % (2.74) | 3.7 % (2.44) |
| RL, rppd (cavmix_load) | 4.0 % (2.40) | 3.5 % (2.24) | 4.9 % (2.47) | 3.3 % (2.31) |
| PMOS bleeders (cavmix_load) | 45.9 % (8.09) | 47.5 % (8.27) | 44.3 % (7.40) | 47.4 % (8.73) |
| IF follower block | 4.6 % (2.56) | 3.8 % (2.34) | 6.8 % (2.89) | 3.4 % (2.32) |
| LO-net rppd (bench) | under 1e-6 % | under 1e-6 % | under 1e-6 % | under 1e-6 % |
| Bias block | under 1e-5 % | under 1e-5 % | under 1e-5 % | under 1e-5 % |
| IF load, 10 kohm (bench) | 0.06 % (0.29) | 0.05 % (0.27) | 0.09 % (0.33) | 0.04 % (0.26) |

The input termination group holds every rppd of cavmix_gm, so the replica's feed resistor is in
it too, and the pair group holds the replica devices and dummies. The extraction's 1e15 ohm ties
on floating nets are counted separately and give nothing.

The bleeders, which carry 1.3 mA a side to give the output the common mode that the IIP3 needs,
are the largest contributor, followed by the pair. The LO nets and the bias nets give almost
nothing, because their noise reaches both sides of the double-balanced circuit alike and cancels
in the differential output. With mismatch it would not cancel exactly, and the bench runs none.

## What the estimate leaves out

- The frozen-phase gain from the port reads 0.8 to 0.95 dB over the convert bench at every
  corner. Most likely the RF-side capacitance at 2.4 GHz (the common-source nodes at the LO
  crossings) is what the analysis at the IF cannot see; this was not analysed further. If so, the
  noise that enters after the transconductor (about 60 % of the total) is weighed against a gain
  that is too high, and the estimate reads low by up to about 0.6 dB.
- The flicker corner is only roughly below the IF. In the same runs' component vectors at
  typical, flicker noise is 11 % of the output noise at 40 MHz and 20 % at 20 MHz, which is most
  of the figure's rise at 20 MHz. The transconductor block gives 9 % at 40 MHz. Its noise (like
  the port's and the termination's) really reaches the IF from the RF sidebands, where it has no
  flicker part, but .noise takes it at the IF, so on this account the estimate reads about 0.4 dB
  high.
- A scratch variant that held the mixer outputs at their period average through inductors gave
  the same figure within 0.01 dB at typical, so the outputs' bias at the frozen phases is sound:
  each output takes the current of one transconductor side at every phase.

## With the DC-coupled IF followers

Run: `signoff sim signoff/cavmix.toml noise --corner typical,slow_cold,slow_hot,fast_cold,fast_cold_low
-j 2 --out build/signoff/b_noise`, on 2026-12-25, exit 0, after the followers' coupling capacitors
and gate bias resistors were removed. The tables above are from the AC-coupled followers. The IF
buffer group now holds the followers and their sinks alone, and it gives 1.8 to 4.2 % of the
output noise where the old follower block gave 3.4 to 6.8 %.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low |
|---|---|---|---|---|---|
| DSB NF at 40 MHz (dB, estimate) | 12.75 | 11.78 | 14.46 | 11.42 | 11.58 |
| DSB NF at 20 MHz (dB, estimate) | 13.18 | 12.21 | 14.90 | 11.83 | 11.97 |
| DSB NF at 80 MHz (dB, estimate) | 12.58 | 11.62 | 14.29 | 11.27 | 11.44 |
| Total output noise at 40 MHz (nV/rtHz, differential) | 12.20 | 12.21 | 11.26 | 13.04 | 12.29 |
| Share of the PMOS bleeders (%) | 46.8 | 48.3 | 45.5 | 48.2 | 49.0 |
| Share of the transconductor pair and replica (%) | 30.2 | 29.2 | 30.2 | 29.2 | 28.4 |
| Share of the IF buffer (%) | 2.7 | 2.2 | 4.2 | 1.8 | 2.1 |

The stretch limit of 12 dB is still missed at typical and slow_hot.

## With the tracking bias

Runs: `signoff sim signoff/cavmix.toml noise --corner ...` on 2026-12-25, one or three corners at a
time, exit 0 (the row is a stretch row and is printed as missed), after the pair's bias was made
to track temperature and the resistor corner and the frozen-phase operating points got a 1 Tohm
shunt on every node (doc/failures.md). Estimates from .noise on a clocked circuit.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low |
|---|---|---|---|---|---|
| DSB NF at 40 MHz (dB, estimate) | 13.17 | 12.54 | 14.28 | 12.46 | 12.52 |
| Total output noise at 40 MHz (nV/rtHz, differential) | 11.33 | 10.60 | 11.45 | 10.96 | 10.56 |
| Share of the PMOS bleeders (%) | 46.0 | 45.8 | 45.0 | 47.4 | 47.3 |
| Share of the transconductor pair and replica (%) | 30.7 | 30.1 | 31.6 | 29.1 | 29.0 |
| Pair current a side (mA, headroom bench) | 1.60 | 1.22 | 2.00 | 1.28 | 1.24 |

What each lever cost, at typical: the DC-coupled followers changed the figure by under 0.1 dB
(12.83 to 12.75 dB). The tracking bias runs the pair at 1.6 mA instead of 2.0 mA there and cost
0.4 dB (12.75 to 13.17 dB); at the cold corners, where the pair runs 1.2 mA, it cost 0.8 to
1.0 dB. Scaling the tracked current up to 2.0 mA at typical would take back about 0.4 dB but puts
2.5 mA a side at slow_hot, where the quad and the vgq leg left saturation (runs/iip3_attempts.md,
W3). The 12 dB stretch row is missed at every corner, by 0.46 dB at the best.
