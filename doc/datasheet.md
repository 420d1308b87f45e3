# cavmix datasheet

cavmix is a double-balanced CMOS Gilbert-cell downconversion mixer for a low-IF receiver on IHP
SG13G2. It converts the 2.4 GHz ISM band, with the LO at 2.400 GHz and 0 dBm, to an IF of tens
of MHz. Linearity sets the design, and the settled input IP3 is at least +4.52 dBm at every
locked corner with 7.0 to 7.7 dB of voltage gain. It runs from 1.08 to 1.32 V and from -20 to
85 C, draws 10.4 mW at 1.2 V, and uses sg13_lv MOS, rppd and rhigh resistors and cap_cmim capacitors
only. Bias comes from one 100 uA reference current and the LO from a 100 ohm
differential source.

## How it works

The RF port is a 100 ohm differential resistive match (two 50 ohm rppd resistors to a centre
tap, ct) straight onto the gates of a pseudo-differential NMOS pair with grounded sources. The
pair is undegenerated, and two replica stacks drive ct so that each side carries four times the
replica's current: about 1.6 mA at typical, 1.2 mA at the cold corners and 2.0 mA at slow_hot.
That current comes from a mirror device with rhigh and rppd in its source, which falls with the
mobility and with rhigh, so gm times RL, and with it the gain, moves little over the corners. An NMOS
switching quad, drawn in common centroid, commutates that current into rppd loads, and PMOS
bleeders carry 0.705 of the pair current less a fixed 0.17 mA, so that the loads drop 0.26 to
0.32 V at every corner. The LO buffer is
a resistor-loaded NMOS pair that limits. It sets the LO amplitude at the quad gates, about
0.55 V peak differential at typical. Its tail follows the pair's bias too. NMOS source followers
with their gates on the quad outputs drive the IF load.

```
               rf_p, rf_n                                 vdd
                   |                                       |
            cavmix_gm  100 ohm match,             cavmix_load  rppd RL and
            pair M1, M2, replica on ct            PMOS bleeders
                   | cs_p, cs_n                            | out_p, out_n
                   +-------------> cavmix_quad ------------+----> cavmix_ifbuf ----> if_p, if_n
                                        ^                         source followers
                                        | lo_qp, lo_qn
   lo_p, lo_n ----> cavmix_lobuf  limiting pair, AC coupled
   ibias -------> cavmix_bias  ----> ib_rep, vbp, vgq, vbn_lo, vbn_if; second replica on ct
```

The transconductor (cavmix_gm), quad (cavmix_quad) and load (cavmix_load) are drawn in Magic and
every figure below takes them from their extraction. The LO buffer, IF buffer and bias are
transistor schematics with estimated wire loads.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 100 uA reference current, sourced into the pin |
| rf_p, rf_n | input | RF, 100 ohm differential. The pins sit at ct, about 0.66 V at typical, so the source must be AC-coupled. |
| lo_p, lo_n | input | LO at 2.400 GHz, 0 dBm, 100 ohm differential (50 ohm a side to vss). AC-coupled by the source and again inside. |
| if_p, if_n | output | IF into 10 kohm differential and 2 pF a side. The outputs sit at 0.33 to 0.63 V over the corners. |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into ibias | | 100 | | uA |
| RF frequency | 2.400 | | 2.4835 | GHz |
| LO frequency | | 2.400 | | GHz |
| LO power, available | -2 | 0 | +6 | dBm |
| IF load | | 10 kohm and 2 pF a side | | |
| DC block of the RF and LO sources | | 20 | 100 | pF |

Every figure is at a reference of exactly 100 uA. The reference's tolerance is not
characterised, and a reference 10 % high with the LO at +6 dBm fails the specification's IIP3 on
slow transistors and passives at 1.08 V and 85 C. The two-tone run of the extracted core
there reads +1.57 dBm against +2 dBm, and +2.88 and +2.33 dBm with only one of the two
(runs/reference.md, signoff sim, 2026-12-26).

Conversion was simulated with tones at 2.440 and 2.460 GHz, and the match from 2.3 to 2.5 GHz.
The LO power range is the one over which make lo_sweep (below) meets the gain, IIP3 and LO
drive rows at every corner, and its low end is set by the gain at slow_hot. The headroom bench
was run at 0 dBm only. The DC blocks belong to the source, and the benches use 20 pF. With
100 pF every bias net settles within 760 ns of power-up. With 1 nF the 50 ohm terminations of
the RF port slow ct to over 3 us (make slow_start, runs/slow_start.txt, extracted core,
2026-12-25).

## Results

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs), slow_hot
(ss, 1.08 V, 85 C, passives bcs), fast_cold (ff, 1.32 V, -20 C, passives wcs) and fast_cold_low
(ff, 1.08 V, -20 C, passives wcs). Every figure comes from the transistors with the extracted
core: the transconductor, quad and load from Magic's extraction (capacitance only, parallel
fingers merged by tools/merge_fingers.py) and the other three blocks from their schematics. The
sign-off tool labels such rows "on the schematic", because three leaves are schematics. The
model's figures are in their own section below. "signoff sim" is `signoff sim
signoff/cavmix.toml BENCH` at the five corners on 2026-12-25, on the circuit as committed; the
`signoff run` of `.ci/run` on a clean clone the same day read the same values. Limits are the specification's, except the LO drive, the
settled IIP3 and the window agreement, which are rows of the project.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low | Limit | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, single tone (dB) | 8.08 | 7.80 | 7.31 | 8.22 | 7.75 | at least 6 | signoff sim convert |
| Conversion gain, two-tone run (dB) | 7.71 | 7.30 | 7.03 | 7.73 | 7.27 | at least 6 | signoff sim twotone |
| IIP3, 30 to 80 ns record (dBm) | +6.13 | +5.16 | +4.54 | +6.84 | +5.64 | at least +2 | signoff sim twotone |
| IIP3, settled, 30 to 130 ns record (dBm) | +6.10 | +5.13 | +4.52 | +6.80 | +5.60 | at least +4 | signoff sim twotone |
| IIP3 spread over record starts (dB) | 0.10 | 0.09 | 0.08 | 0.13 | 0.13 | at most 0.3 | signoff sim twotone |
| S11, 2.3 to 2.5 GHz, worst (dB) | -24.6 | -22.9 | -23.2 | -22.7 | -22.7 | at most -10 | signoff sim sparam |
| LO at the quad gates, peak differential (mV) | 548 | 464 | 528 | 508 | 478 | at least 400 | signoff sim lobuf |
| LO at the IF output, worst of 16 seeds (mV) | 0.49 | | | | | at most 3 | signoff sim lo_leak |
| Supply power (mW) | 10.45 | 7.13 | 11.46 | 9.55 | 7.47 | at most 16 at typical | signoff sim convert |
| IIP2, worst of 4 seeds, even part (dBm) | +46.0 | | | | | at least +40, stretch | signoff run, 2026-12-25 |
| DSB noise figure at 40 MHz, estimate (dB) | 13.17 | 12.54 | 14.28 | 12.46 | 12.52 | at most 12, stretch, **not met** | noise bench, runs/noise.md |

The two-tone run drives 2.440 and 2.460 GHz at -25 dBm available each and reads the IM3
products at 20 and 80 MHz. The specification's record is 50 ns after 30 ns of settling. The
same run goes on to 130 ns, and the IIP3 is also read from records started at 35, 40, 45 and
55 ns and over 30 to 130 ns, two cycles of the 20 MHz product; the spread is the largest
distance of those readings from the specification's. Gain is taken from the differential port
voltage to the IF load, and IIP3 and IIP2 are referred to the available source power. IIP2 is
read from the even part of two runs with the RF drive inverted, after 60 ns of settling. Before
the IF followers were DC coupled, their coupling network left a tail in the record that read
the IIP3 0.5 to 1.2 dB high and the IIP2 at +29.5 dBm (doc/failures.md).

## The model

The model predicts the two-tone IIP3 from the mixer's own node equations. It solves both
common-source nodes, both outputs, which are also the follower gates, both IF outputs, and the
bleeders' gate line vbp with the drain of its replica in the bias block, over one LO period. Every
device's current is taken in V_GS, V_DS and V_SB, and the periodic steady state is expanded to
third order in the RF gate voltage (cavmix.series, PeriodicNetwork). The IM3 of the
transconductor, the switching pair with its common-source capacitance C_cs, the output network
and the followers therefore add with their phases, and the LO waveform of each quad gate is taken
to its eighth harmonic, because the LO buffer's third harmonic and its common mode at twice the LO
set the lower IM3 product. Every parameter comes from block runs at the corner: device sweeps at
the drawn sizes, a short LO run of the whole mixer, operating-point capacitances with each
device's junctions on the nets that they touch, and the kit's resistors and capacitors.

The model bench runs in the sign-off at every corner beside a two-tone run of the same netlist.
That run takes the two-tone bench's stimulus to 130 ns and is read over 30 to 130 ns, two cycles
of the 20 MHz product, with a constant for the drift, so the transistor figure below is the
settled IIP3 and not the specification's 30 to 80 ns window.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Model IIP3 (dBm) | +6.43 | +5.56 | +4.41 | +7.69 | +6.20 | | model | make model, 2026-12-25 |
| Transistor IIP3, settled (dBm) | +6.10 | +5.13 | +4.52 | +6.80 | +5.60 | | extracted core | make model, 2026-12-25 |
| Model IIP3 error (dB) | 0.33 | 0.43 | 0.10 | 0.90 | 0.60 | at most 2 | model against extracted core | make model, 2026-12-25 |
| Model gain (dB) | 7.67 | 7.27 | 7.01 | 7.68 | 7.22 | | model | make model, 2026-12-25 |
| Transistor gain, settled (dB) | 7.71 | 7.30 | 7.03 | 7.73 | 7.27 | | extracted core | make model, 2026-12-25 |
| C_cs (fF) | 214 | 216 | 216 | 214 | 214 | | block runs of the extracted core | make model, 2026-12-25 |
| IIP3 of the transconductor alone (dBm) | +11.58 | +12.04 | +9.12 | +13.38 | +12.59 | | model | make model, 2026-12-25 |
| IIP3 of the quad alone (dBm) | +5.67 | +2.96 | +8.01 | +3.29 | +3.18 | | model | make model, 2026-12-25 |
| IIP3 of the load alone (dBm) | +8.02 | +8.21 | +8.15 | +7.68 | +7.94 | | model | make model, 2026-12-25 |
| IIP3 of the followers alone (dBm) | +20.66 | +16.63 | +22.47 | +19.95 | +18.22 | | model | make model, 2026-12-25 |

A block alone means the model with every other block made linear. The quad and the load, that is
the switches with their moving drains, limit the IIP3, most of all at the cold corners, and the
transconductor comes behind. The followers add little. The model's largest error, 0.90 dB at
fast_cold, is where the settled IIP3 is highest and the IM3 smallest. The sizing analysis, which holds the drains still and drives the quad
with a pure cosine, reads about 5 dB high (doc/failures.md).

The common mode of the outputs matters to the IIP3 although the output is differential. The
transconductor's second-order current appears at the outputs as a common mode at the tone
spacing (about 2.3 mV at 20 MHz at slow_cold), and each single-ended device mixes it with the
differential fundamental into both IM3 products. The bleeders' gate-drain overlap (about 0.45 pF a
side) carries that common mode onto vbp, and the bleeders feed it back, so the model solves vbp
with the replica that drives it. With vbp held, the model read the settled IIP3 0.7 to 0.9 dB
high (doc/failures.md).

## Gain and IIP3 against LO power

![Two-tone gain and IIP3 against LO source power at the four corners](plots/lo_sweep.png)

`make lo_sweep` (runs/lo_sweep.md, 2026-12-25, extracted core) steps the LO source from -6 to
+6 dBm. The LO buffer limits, so 12 dB at the source moves the LO at the quad gates by only
3.1 to 4.3 dB. The IIP3 is flat around 0 dBm and stays above +3.1 dBm over the whole range at
every corner, with its peak between -2 and +2 dBm. The gain is what sets the lower end: at
slow_hot it is 6.07 dB at -2 dBm and 5.39 dB at -4 dBm. This record is from the circuit before the IF followers were DC coupled and the pair's bias made to track (2026-12-25), and was not rerun since.

## IIP3 maps

![Model IIP3 against the LO at the quad gates and against the pair current, with transistor points](plots/maps.png)

The left map sweeps the LO swing at the quad gates in the model from half to one and a half times
the delivered one (lines), with the transistor points of make lo_sweep beside it. The open circle
is the design's own LO and the star the model's optimum, which the common-source capacitance
(about 230 fF) sets. The delivered LO gives an IIP3 within 0.25 dB of that optimum at every
corner, just below it at three corners and 36 mV above it at slow_cold. Past the optimum the IIP3
falls, by 3.6 dB at slow_cold for one and a half times the LO. The right map steps the reference
current from 80 to 120 uA, which moves the pair current with every other bias current, and puts
the two-tone runs at 80, 100 and 120 uA beside the model. The model follows them within 0.8 dB.
Both maps come from make maps (runs/model_maps.md, 2026-12-25), with the model's parameters taken
from block runs of the extracted core at each point. The target exits 1 because its 80 and 120 uA
points leave the rows' range, as the record explains. This record is from the circuit before the IF followers were DC coupled and the pair's bias made to track (2026-12-25), and was not rerun since.

## Compression

![Conversion gain and IF output against RF input power at typical](plots/compression.png)

`make compression` (runs/compression.md, 2026-12-25, extracted core) sweeps one tone at
2.440 GHz from -30 to +6 dBm available at typical. The gain is 8.83 dB at small signal and 1 dB
down at -7.8 dBm. The output peaks at 555 mV peak differential at 0 dBm and then folds back, to
364 mV at +6 dBm.

The mechanism was found on the schematic core, in scratch runs kept in runs/compression.md, and
not examined again on the drawn core. The IF followers sit near 0.27 V, so they clip first. The
transconductor's rectified current then pulls the quad's drains down, and that step reaches the
follower gates at once through their coupling capacitors but returns through the 50 kohm bias
resistors with a time constant near 150 ns. In the convert bench's 15 to 40 ns record the
followers therefore sit low and their clipped swing shrinks. A 400 ns run at +6 dBm recovered
to within 0.3 dB of the peak output, so the settled output limits rather than folds back. The
same network left the tail in the two-tone record that the followers' DC coupling removed. This record is from the circuit before the IF followers were DC coupled and the pair's bias made to track (2026-12-25), and was not rerun since.

## Input match

![Differential S11 from 2.3 to 2.5 GHz at the four corners](plots/s11.png)

`make s11` (runs/s11.md, 2026-12-25, extracted core) records the curve of the sparam bench at
the four corners, with the LO held at its balanced crossover. S11 is -22.6 dB at worst, at 2.5 GHz
and fast_cold. The port is slightly capacitive, so S11 worsens slowly with frequency. The curve
was recorded before the tracking bias; the sparam bench on the present circuit reads -24.6 /
-22.9 / -23.2 / -22.7 / -22.7 dB at the five corners (signoff sim, 2026-12-25).

## Noise

![Output noise budget at 40 MHz from the model at the five locked corners](plots/noise.png)

ngspice has no periodic noise analysis, so both figures here are estimates. The noise bench
(cavmix/noise.py, runs/noise.md) runs .noise at 16 frozen phases of the LO, with the quad gates
held through the LO buffer's own 270 ohm, and divides the phase-averaged output noise by the
source noise converted from the signal and image bands. The model (runs/model.md) folds each
device's white noise, modulated over the LO period by its own conductance, from the first eight LO
harmonics. They agree within 0.2 dB.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low | Source | Run |
|---|---|---|---|---|---|---|---|
| DSB NF at 40 MHz, .noise estimate (dB) | 13.17 | 12.54 | 14.28 | 12.46 | 12.52 | extracted core | noise bench, 2026-12-25 |
| DSB NF at 40 MHz, model estimate (dB) | 13.11 | 12.58 | 14.17 | 12.48 | 12.63 | model | make model, 2026-12-25 |
| Output noise at 40 MHz, model (nV/rtHz) | 10.24 | 9.69 | 10.15 | 10.04 | 9.68 | model | make model, 2026-12-25 |

The PMOS bleeders give about 40 % of the output noise and the transconductor pair about 29 %.
The bleeders' gm is what lets the loads drop only 0.3 V, and a quieter bleeder would cost output
headroom and with it IIP3. The tracking bias runs the pair at 1.6 mA at typical and 1.2 mA cold,
which cost 0.4 dB at typical and 0.8 to 1.0 dB at the cold corners (runs/noise.md). The stretch
limit of 12 dB is missed at every corner.

## Layout and area

The three drawn blocks pass DRC and LVS (`signoff run signoff/cavmix_BLOCK.toml --only
drc,lvs` on each, 2026-12-25). Area is reported only. It is the bounding box of the top cell of
each block (make area, runs/area.md, 2026-12-25), and the area figure of the sign-off tool
agrees. The LO buffer, IF buffer and bias are not drawn yet, so the area of the whole mixer is
not known.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| cavmix_gm | 49.20 | 68.98 | 3394 |
| cavmix_quad | 34.70 | 39.20 | 1360 |
| cavmix_load | 160.36 | 80.36 | 12887 |
| The three drawn blocks | | | 17641 |

![cavmix_gm layout](cavmix_gm.png)

The transconductor places the pair and its replica in two matched rows with end dummies, beside
the rppd match and the MIM decoupling capacitor on ct.

![cavmix_quad layout](cavmix_quad.png)

The switching quad is drawn in common centroid with eight end dummies.

![cavmix_load layout](cavmix_load.png)

The load interleaves the bleeder rows between end dummies, with the rppd loads side by side and
the output MIM capacitors beside them.

## Rows not met

| Row | Where | Figure | Limit | Reason |
|---|---|---|---|---|
| Noise figure, stretch | every corner | 12.46 to 14.28 dB, estimates | at most 12 dB | The PMOS bleeders give about 45 % of the output noise (runs/noise.md), and quieter bleeders cost the output headroom that the IIP3 needs; the tracking bias runs less pair current at typical and cold. A stretch row gates nothing. |
| Quad headroom | ss and ff, 1.08 V, 85 C, highest resistors | 24.8 and 29.2 mV | at least 50 mV | vgq comes from a fixed mirror, so where rhigh's highest corner lowers the tracked pair current cs sits high and the quad loses what the pair gains. Not mended. |
| Settled IIP3 | the same two crossings | +3.47 and +3.64 dBm | at least +4 dBm | The same short quad margin. Not mended. |

The last two are the project's own rows, missed at crossings of process, supply, temperature
and passives that the specification allows but that no locked corner covers (make crossings,
runs/crossings.md, 2026-12-25). They stand on the pending list. At all eight crossings the mixer
still meets the specification's gain and IIP3 limits.
