# cavmix datasheet

cavmix is a double-balanced CMOS Gilbert-cell downconversion mixer for a low-IF receiver on IHP
SG13G2. It converts the 2.4 GHz ISM band, with the LO at 2.400 GHz and 0 dBm, to an IF of tens
of MHz. Linearity sets the design, and the input IP3 is at least +3.78 dBm at every locked
corner with 6.5 to 10.0 dB of voltage gain. It runs from 1.08 to 1.32 V and from -20 to 85 C,
draws 11.1 mW at 1.2 V, and uses sg13_lv MOS, rppd and rhigh resistors and cap_cmim capacitors
only. Bias comes from one 100 uA reference current and the LO from a 100 ohm
differential source.

## How it works

The RF port is a 100 ohm differential resistive match (two 50 ohm rppd resistors to a centre
tap, ct) straight onto the gates of a pseudo-differential NMOS pair with grounded sources. The
pair is undegenerated, and a replica stack drives ct so that each side carries 2.0 mA. An NMOS
switching quad, drawn in common centroid, commutates that current into rppd loads, and PMOS
bleeders carry most of the DC current so that the loads drop only about 0.3 V. The LO buffer is
a resistor-loaded NMOS pair that limits. It sets the LO amplitude at the quad gates, about
0.56 V peak differential at typical, which moves by only 4.3 dB when the LO source moves by
12 dB. NMOS source followers, AC-coupled to the quad outputs, drive the IF load.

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
   ibias -------> cavmix_bias  ----> ib_rep, vbp, vgq, vifb, vbn_lo, vbn_if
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
| if_p, if_n | output | IF into 10 kohm differential and 2 pF a side. The outputs sit at 0.23 to 0.34 V over the corners. |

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

Conversion was simulated with tones at 2.440 and 2.460 GHz, and the match from 2.3 to 2.5 GHz.
The LO power range is the one over which make lo_sweep (below) meets the gain, IIP3 and LO
drive rows at every corner, and its low end is set by the gain at slow_hot. The headroom bench
was run at 0 dBm only. The DC blocks belong to the source, and the benches use 20 pF. With
100 pF every bias net settles within 760 ns of power-up. With 1 nF the 50 ohm terminations of
the RF port slow ct to over 3 us (make slow_start, runs/slow_start.txt, extracted core,
2026-12-25).

## Results

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs), slow_hot
(ss, 1.08 V, 85 C, passives bcs) and fast_cold (ff, 1.32 V, -20 C, passives wcs). Every figure
comes from the transistors with the extracted core: the transconductor, quad and load from
Magic's extraction (capacitance only, parallel fingers merged by tools/merge_fingers.py) and the
other three blocks from their schematics. The sign-off tool labels such rows "on the schematic",
because three leaves are schematics. The model's figures are in their own section below. "signoff run" is
`signoff run signoff/cavmix.toml`, read from its spec/values.csv. Limits are the
specification's, except the LO drive, which is a row of the project.

| Figure | typical | slow_cold | slow_hot | fast_cold | Limit | Source | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, single tone (dB) | 8.83 | 9.54 | 6.74 | 10.41 | at least 6 | extracted core | signoff run, 2026-12-25 |
| Conversion gain, two-tone run (dB) | 8.49 | 9.12 | 6.47 | 9.98 | at least 6 | extracted core | signoff run, 2026-12-25 |
| IIP3 (dBm) | +5.62 | +3.78 | +4.46 | +5.24 | at least +2 | extracted core | signoff run, 2026-12-25 |
| S11, 2.3 to 2.5 GHz, worst (dB) | -24.6 | -22.8 | -23.2 | -22.6 | at most -10 | extracted core | signoff run and make s11, 2026-12-25 |
| LO at the quad gates, peak differential (mV) | 563 | 545 | 495 | 623 | at least 400 | extracted core | make lo_sweep, 2026-12-25 |
| LO at the IF output, worst of 16 seeds (mV) | 0.49 | | | | at most 3 | extracted core | signoff run, 2026-12-25 |
| Supply power (mW) | 11.07 | | | | at most 16 | extracted core | signoff run, 2026-12-25 |
| IIP2, worst of 4 seeds (dBm) | +29.5 | | | | at least +40, stretch, **not met** | extracted core | make iip2, 2026-12-25 |
| Input P1dB (dBm) | -7.8 | | | | none | extracted core | make compression, 2026-12-25 |
| IIP3 read over 180 to 230 ns (dBm) | +4.46 | +2.71 | +3.85 | +4.23 | none | extracted core | make drift, 2026-12-25 |
| DSB noise figure at 40 MHz, estimate (dB) | 12.83 | 11.85 | 14.56 | 11.50 | at most 12, stretch, **not met** at typical and slow_hot | .noise at frozen LO phases, extracted core | noise bench, runs/noise.md, 2026-12-25 |

The two-tone run drives 2.440 and 2.460 GHz at -25 dBm available each and reads the IM3
products at 20 and 80 MHz over a 50 ns record after 30 ns of settling. Gain is taken from the
differential port voltage to the IF load, and IIP3 and IIP2 are referred to the available
source power. The IIP2 run settles for 100 ns before its record. The last row reads the same
two-tone records later, because the coupling network of the IF followers is still settling in
the specification's window (see Compression below).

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
| Model IIP3 (dBm) | +4.82 | +3.03 | +3.86 | +4.81 | +2.85 | | model | make model, 2026-12-25 |
| Transistor IIP3, settled (dBm) | +4.73 | +2.87 | +4.05 | +4.56 | +2.62 | | extracted core | make model, 2026-12-25 |
| Model IIP3 error (dB) | 0.09 | 0.16 | 0.19 | 0.26 | 0.23 | at most 2 | model against extracted core | make model, 2026-12-25 |
| Model gain (dB) | 8.73 | 9.34 | 6.65 | 10.29 | 9.57 | | model | make model, 2026-12-25 |
| Transistor gain, settled (dB) | 8.75 | 9.35 | 6.65 | 10.32 | 9.58 | | extracted core | make model, 2026-12-25 |
| C_cs (fF) | 215 | 218 | 216 | 215 | 216 | | block runs of the extracted core | make model, 2026-12-25 |
| IIP3 of the transconductor alone (dBm) | +9.15 | +8.05 | +8.98 | +8.99 | +7.96 | | model | make model, 2026-12-25 |
| IIP3 of the quad alone (dBm) | +7.56 | +5.64 | +8.29 | +6.39 | +5.76 | | model | make model, 2026-12-25 |
| IIP3 of the load alone (dBm) | +7.92 | +6.22 | +6.90 | +7.35 | +6.55 | | model | make model, 2026-12-25 |
| IIP3 of the followers alone (dBm) | +19.79 | +16.89 | +20.52 | +19.22 | +17.83 | | model | make model, 2026-12-25 |

A block alone means the model with every other block made linear. The quad and the load, that is
the switches with their moving drains, limit the IIP3, and the transconductor comes close behind.
The followers add little. The sizing analysis, which holds the drains still and drives the quad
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
slow_hot it is 6.07 dB at -2 dBm and 5.39 dB at -4 dBm.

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
points leave the rows' range, as the record explains.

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
same network causes the slow IIP3 drift in the last row of the results table.

## Input match

![Differential S11 from 2.3 to 2.5 GHz at the four corners](plots/s11.png)

`make s11` (runs/s11.md, 2026-12-25, extracted core) records the curve of the sparam bench at
the four corners, with the LO held at its balanced crossover. S11 is -22.6 dB at worst, at 2.5 GHz
and fast_cold. The port is slightly capacitive, so S11 worsens slowly with frequency.

## Noise

![Output noise budget at 40 MHz from the model at the five locked corners](plots/noise.png)

ngspice has no periodic noise analysis, so both figures here are estimates. The noise bench
(cavmix/noise.py, runs/noise.md) runs .noise at 16 frozen phases of the LO, with the quad gates
held through the LO buffer's own 270 ohm, and divides the phase-averaged output noise by the
source noise converted from the signal and image bands. The model (runs/model.md) folds each
device's white noise, modulated over the LO period by its own conductance, from the first eight LO
harmonics. They agree within 0.25 dB, and at fast_cold_low they give 11.58 and 11.42 dB.

| Figure | typical | slow_cold | slow_hot | fast_cold | Source | Run |
|---|---|---|---|---|---|---|
| DSB NF at 40 MHz, .noise estimate (dB) | 12.75 | 11.78 | 14.46 | 11.42 | extracted core | noise bench, 2026-12-25 |
| DSB NF at 40 MHz, model estimate (dB) | 12.59 | 11.54 | 14.43 | 11.17 | model | make model, 2026-12-25 |
| Output noise at 40 MHz, model (nV/rtHz) | 10.85 | 10.83 | 10.02 | 11.57 | model | make model, 2026-12-25 |

The PMOS bleeders give about 40 % of the output noise and the transconductor pair about 27 %.
The bleeders' gm is what lets the loads drop only 0.3 V while the pair runs 2 mA, and a quieter
bleeder would cost output headroom and with it IIP3. The stretch limit of 12 dB is missed at
typical and slow_hot. The .noise estimate also holds flicker noise, 11 % of the output at 40 MHz.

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
| Noise figure, stretch | typical and slow_hot | 12.83 and 14.56 dB, estimates | at most 12 dB | The PMOS bleeders give 44 to 48 % of the output noise (runs/noise.md). Quieter bleeders cost the output headroom that the IIP3 needs. A stretch row gates nothing. |
| IIP2, stretch | typical, 4 seeds | +29.5 dBm | at least +40 dBm | The four seeds differ by under 2 dB, so the IM2 is systematic in the circuit, not mismatch. Its source has not been found. A stretch row gates nothing. |
| Bias legs saturated | fast_hot (ff, 1.32 V, 85 C, wcs) | -47 mV | at least 0 | The bleeder replica (MPR) is 47 mV and the NMOS mirror's cascode (MC0) 36 mV into triode. Not mended. |
| Bias legs saturated | fast_hot_low (ff, 1.08 V, 85 C, bcs) | -24 mV | at least 0 | MC0 is 24 mV and MPR 3 mV into triode. Not mended. |
| Quad headroom | fast_cold_low (ff, 1.08 V, -20 C, wcs) | 33.5 mV | at least 50 mV | Most likely the IF swing of 9.3 dB of gain on the lowest supply. Not analysed further and not mended. |

The last three are the project's own rows, missed at crossings of process, supply, temperature
and passives that the specification allows but that no locked corner covers (make crossings,
runs/crossings.md, 2026-12-25). They stand on the pending list. MPR's VDS is its VSG less an rppd
drop, which shrinks where rppd is high and the threshold low while RL's drop grows, so copying
RL's drop into the replica is the fix we expect for it. MC0's cause has not been analysed. At
all seven crossings the mixer still meets the specification's gain and IIP3 limits, with at
least 6.66 dB of two-tone gain and +3.36 dBm of IIP3.
