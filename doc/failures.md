# Design failures

Each entry is a failure met while building cavmix, with its cause and the fix. Figures name the
run that gave them.

## Conversion gain limited by the load (RL = 375 ohm)

The first load followed the budget: 375 ohm a side with 1.2 mA bleeders. In scratch runs of the
core (transconductor, quad and load as transistors, bias and LO from ideal stand-ins, not kept)
the gain at the quad outputs was only 6.5 to 7 dB at typical with 0.4 V peak differential of LO,
which leaves nothing for the follower's 1.4 dB of loss against the 6 dB limit. The cause is that
(2/pi) gm RL overstates a switching pair whose LO is small: the switches share the current for a
large part of the period. The load was raised to 500 ohm and the bleeders to 1.4 mA (208 um), so
the RL drop stays near 0.3 V, and the LO buffer aims at 0.5 to 0.6 V peak differential.

## IM3 of the output network

In the same scratch runs the transconductor alone, with its drains held, gave an IIP3 near +18
dBm, and transconductor plus quad with the outputs held at DC gave +6.7 dBm, but the whole core
with a 500 ohm load gave about +1 dBm. The output swing moves the conducting switch towards
triode at the LO peaks, so the quad's drain voltage carries the distortion. More bleeder current
(a higher output common mode) raised the IIP3 to about +5 dBm at 8.6 dB of gain, and filter
capacitors from each output to vdd added about 0.5 dB. The two-tone figures of the first cut at
each corner are in the results table of the README.

## Tone extractor: IF harmonics leaking through the drift terms

The first tone plan of the two-tone record listed the fundamentals, the IM3 bins and the strong
products near the LO only. On a transistor record the 20 MHz IM3 read 0.8 mV where three steady
windows of the same record gave 0.21 to 0.29 mV. The constant, ramp and square drift terms are
not orthogonal to the record's harmonics, so each unlisted IF harmonic (100 to 180 MHz) passed
part of itself into the one-cycle bin. Fitting a cubic drift term made it worse (9 to 15 mV).
The fix lists every multiple of the tone spacing up to 200 MHz in the plan and keeps the square
term. A grid up to 300 MHz or more made the drift terms nearly collinear with the grid and
moved a synthetic -60 dBc IM3 by 0.2 dB, so 200 MHz was kept. The test
`test_if_harmonics_stay_out_of_im3` holds the case: the bare plan reads that IM3 at -19.7 dBc.

Later: the twotone and IIP2 plans fit a constant alone (below), which an unlisted coherent tone
cannot leak into, and the grid stays.

## Two-tone IM3 scattered by the drift terms

With the IF followers DC coupled, a 250 ns scratch run of the two-tone deck at typical (extracted
core) was read with 50 ns records started every 5 ns. From 120 to 200 ns, where the circuit has
settled, the constant, ramp and square fit read the IIP3 at +3.75 to +4.96 dBm, while a constant
alone read +4.618 to +4.626 dBm. Over one cycle of 20 MHz the ramp and the square are nearly
collinear with the IM3 tone, so they trade amplitude with it as the start moves. The fix gives
each plan its own drift order: a constant for the twotone, iip2, lo_leak and lobuf plans, and the
square kept for convert. The LO leak and the LO drive read the same either way (within 0.3 uV of
0.14 mV and 0.1 uV of 556 mV), while convert's HD2 at 80 MHz reads -68.9 dBc with a constant
against -86.3 dBc with the square and about -100 dBc settled, on a 115 ns scratch run of the
convert deck at typical.

A constant cannot follow a settling tail, so a tail now reaches the one-cycle bin whole: a 1 mV
differential tail decaying with 170 ns moves a synthetic -55 dBc IM3 to -62.5 dBc. The two-tone
post therefore also reads the IIP3 from 50 ns records started at 35, 40, 45 and 55 ns and over
30 to 130 ns, and the row window_agreement holds their spread to 0.3 dB. The test
`test_tail_keeps_im3_in_the_specification_window` is a listed miss for the extractor, and
`test_tail_spreads_the_windows` and `test_coupled_floor_spreads_the_windows` show that the row
catches such a tail.

## Two ports on one net in xschem

The transconductor's replica first took ib_rep straight onto ct. xschem writes one net for two
ports that share a label, so the subcircuit lost a port and the top level shorted the bias
mirror onto the RF centre tap. A 216 ohm rppd (R3) now joins ib_rep to ct; in series with a
current source it costs 54 mV of mirror headroom and adds no pole.

## rppd body left on sub!

The kit's rppd symbol writes its body terminal to a global `sub!` when no body is given, which
ngspice does not join to vss. Every rppd in the leaves names body=vss, and the netlister stops
with an error if `sub!` is left in a netlist.

## IIP3 short of the limit in the first circuit

The whole first circuit reads +1.18 dBm at typical and -0.09 dBm at slow_cold against the +2 dBm
limit, while the sizing analysis predicts +10.3 dBm for the same transconductor, quad and LO.
Diagnostic copies of the netlist (runs/iip3_attempts.md) show the cause: the analysis holds the
quad's drains at a fixed voltage, and in the circuit the IF swing on out_p and out_n, the PMOS
bleeders and the follower inputs add the IM3. With ideal loads and a higher output common mode
the quad reaches +8.9 dBm, close to the prediction. Widening the quad to the analysis's 64 um
and doubling the bleeder width gave 1.9 dB. The row stays pending; the next step is the output
network.

Later: the corners were closed on the schematic by sizes alone (runs/iip3_attempts.md, attempt
4): wider bleeders with a lower replica ratio, output caps to vdd, bias legs out of triode and
a 1:4 transconductor replica, +3.66 dBm at the worst corner. See also the replica centring trap
below.

## LO drive lost with the wider quad

The LO buffer was sized against the 24 um quad and delivered 0.49 V at typical and 0.42 V at
slow_hot. The 64 um quad adds about 80 fF to each LO net, and the buffer now delivers 0.44 V at
typical and 0.37 V at slow_hot, under the 0.4 V of the plan. The sizing run now takes the 0.44 V
measured by the lobuf bench. The buffer is not resized yet, so the lo_drive row is pending.

Later: loads 30 % higher (3.3 um) restored 468 mV at slow_hot on the schematic. Drawing the quad
then added 40 fF to each LO net (runs/extraction.md) and the LO fell to 410 mV at slow_hot on the
extracted core, with 6.07 dB of gain. Loads of 3.9 um and a 3.2 mA tail brought it back.

## Power-up slowed by the bench's DC blocks

The first power-up runs showed ct rising at 1.3 V/us and still moving at 300 ns. The replica's
250 uA was charging the bench's 100 pF DC blocks through the two 50 ohm match resistors, not
the 3.5 pF of ct. The DC blocks are now 20 pF (3.3 ohm at 2.4 GHz), and ct settles within 1 % in about 200 ns with under 1 mV of overshoot at every corner.

Later: the first cut's power-up deck stopped at 300 ns and took its settled level from its own
last 50 ns, so it could not fail. The new deck runs 3 us and takes each level from a steady run.
It showed vgq 3 % low after 3 us: the LO buffer's input common mode came from vgq through
45 kohm, which charged the bench's 20 pF DC blocks through the 50 ohm terminations, a time
constant near 1.8 us fed by a 37.5 uA leg. The LO input is now AC coupled inside the buffer
(1.9 pF cap_cmim, gates biased from vgq through 22 kohm, terminations to vss). Then ct overshot
its level by 17 to 26 mV at every corner: the replica stack's cascode takes its gate from vgq,
and while vgq was still rising through the 6 pF that the LO buffer's bias resistors and a
decoupling cap hung on it, MR1 was pushed towards triode and ct rose to carry the replica's
current. Doubling the vgq leg to 75 uA and removing the 1.4 pF decoupling cap on vgq brought the
overshoot to 1.5 to 3.4 mV (scratch runs of the powerup bench at slow_hot and slow_cold).

## Replicas left at the old quad size

With the quad widened to 64 um the replica stack's MR2 and the vgq leg's MQR still copied the
24 um switch, so the replicas no longer sat at the quad's current density. MR2 is now 1:8 of a
64 um pair and MQR 1:20 of a 64 um switch. The headroom bench reads the pair current within
1.2 to 9.3 % of 2.0 mA over the corners, inside the plan's 10 %.

## Supply power over the plan's budget

The plan budgets 9.4 mW at typical. The convert bench reads 10.49 mW (`signoff run`,
2026-12-24), inside the specification's 16 mW but 1.1 mW over the budget. An operating point of
the typical convert deck with a 0 V source in each block's supply (a scratch copy of the deck,
not kept) splits the 8.55 mA from vdd into 4.06 mA through the load (the pair's current), 2.76
mA in the LO buffer, 1.02 mA in the IF buffer and 0.61 mA in the bias. The LO buffer's tail is
56 copies of the 50 uA vbn_lo unit, 0.36 mA over its 2.4 mA; a smaller tail lowers the limited
swing, which is already short of the LO drive row at slow_hot. The bias is 0.2 mA over its 0.4
mA: besides the 250 uA of ib_rep it runs the 108 uA bleeder replica, the 50 uA PMOS diode and
four 50 uA legs at full current. Neither is fixed in the first cut; scaling the bias legs down
is the cheaper of the two.

Later: the drawn core needed more LO drive, and the LO buffer now draws 3.2 mA; with the 75 uA
vgq leg the convert bench reads 11.07 mW at typical (`signoff run`, 2026-12-25), still inside
the 16 mW limit and 0.07 mW over the 11 mW aimed at for this issue of the design.

## S11 read at the wrong reference plane

The sparam bench first took S11 as 2 (v(port_p) - v(port_n)) - 1, which holds only where the
port meets the 50 ohm source directly. The bench's 20 pF DC blocks sit between them, and in that
formula their -j3.3 ohm a side cancelled most of the port's own capacitive reflection: the bench
read -33.9 dB at typical where the port's impedance, 99.1 - j9.9 ohm differential at 2.4 GHz,
gives -25.7 dB. The bench now takes the port impedance from the port voltage and the current
through the source's 50 ohm, and reads -23.2 to -25.7 dB over the corners (`signoff sim ...
sparam`, 2026-12-24). The capacitive part is about 130 fF a side in parallel, the order of the
transconductor's gates and the estimated wire. runs/bench_times.md was recorded before the fix
and still shows the old figure.

## Bias legs in triode at 1.08 V

At both 1.08 V corners the first cut's vgq leg PMOS had 75 mV of VDS against 141 mV of VDSAT, so
vgq followed vdd rather than the replica; the vifb leg was in triode at slow_hot, the bleeder
replica at fast_cold, and the LO buffer's input common mode of 0.91 vdd put 1.43 V on lo_p at
fast_cold. The PMOS mirror moved to 8 um x 1 um fingers at low density, the NMOS mirror to narrow
mirror devices under wide cascodes, the LO buffer's common mode to vgq, and each leg was sized
from its VDS - VDSAT at every corner. The headroom bench now prints the least margin of every
bias leg (row bias_legs_saturated) and the highest voltage on the LO buffer and quad (row
lo_peak_voltage). At 1.08 V the legs still share a few tens of millivolts: raising vgq helps the
LO tail and the pair but takes the vgq leg's PMOS out of saturation at slow_hot, where it keeps
6 mV.

## Replica centring trap

Copy Da of runs/iip3_attempts.md centred the transconductor replica's current on 2.0 mA. That
cut the pair current by 5 % while the bleeders kept theirs, so RL's share fell by a quarter and
the bleeders ran into triode at both 1.08 V corners, costing 2.6 dB of IIP3 there. The fix is to
move the bleeder current with the pair's, by the bleeder replica's ratio, never one alone.

## Probes by device name on the extracted core

The convert bench read the pair current from `@n.xdut.xgm.xm1...`. Magic's extraction names
each finger as its own device (X0, X1, ...), so on the drawn transconductor that probe was void
and the sign-off voided every convert run. The pair current is now the headroom bench's, which
finds the pair, the quad, the bleeders and the bias legs by their nets in the netlist that it is
given, so it reads the schematic and the extracted core alike.

## Merged fingers with ng read 0.4 dB too much gain

To cut the extracted core's run time, the first merge summed each block's parallel fingers into
one wide device with ng fingers. It read 8.69 dB at typical where Magic's per-finger netlist
reads 8.30 dB: the kit divides the gate's outer fringe capacitance by ng, so the wide device had
about a third less gate capacitance (runs/extraction.md). The merge now writes one finger-sized
device with m equal to the finger count, which reads the per-finger figures to four digits.

## Stacked vias under the minimum metal area

The first drawn transconductor failed the kit's minimum-area rules on Metal2 to Metal4 where a
gate or drain riser climbed through a via stack with nothing but the via's landing on each
level. The layout scripts now put a pad of the minimum area on each metal between stacked vias.

## IF output folds back in compression

Above -3 dBm the IF output falls instead of clipping (runs/compression.md). The IF followers sit
at 0.27 V, so they clip first; the transconductor's rectified current then pulls the quad's
drains down by up to 0.36 V, and that step reaches the follower gates through their 3 pF
coupling caps at once but returns through the 50 kohm bias resistors with a time constant near
150 ns, so during the convert deck's 15 to 40 ns record the followers sit 150 mV lower and their
clipped swing shrinks with them. A 400 ns run at +6 dBm recovers to within 0.3 dB of the peak
output, so the settled output limits rather than folds. The cure would be a faster or DC-coupled
follower bias; the datasheet states the behaviour with the compression curve.


## IIP2 fell from +39.9 to +29.5 dBm

The first cut read +39.9 dBm at its worst seed (make iip2, 2026-12-24). After the corners repair
and the drawn core it reads +29.5 to +31.1 dBm over the four seeds (make iip2, 2026-12-25, with
100 ns of settling), and a scratch run of the schematic core gives +28.1 and +29.3 dBm for two
seeds. The seeds differ by under 2 dB, so the IM2 is not mismatch but systematic in the circuit;
its source has not been found. IIP2 is a stretch row and gates nothing; the row is printed as
missed.

Later: the cause was the bench, not the circuit. The 10 MHz product is one cycle of the 100 ns
record, and the IF coupling network's 150 ns tail landed in that bin, as in the two-tone record.
With the followers DC coupled, the deck now runs each sample twice, the second time with both
RF tones turned over, and reads the product from half the sum of the two records, where
anything that follows the RF's sign cancels. The symmetric schematic with no mismatch reads
-238 dBc there, and the extracted core at typical reads +49.7 and +52.5 dBm for two seeds
(runs/iip2_settling.md).

## The sizing series missed the transistor IIP3 by 5 dB

The sizing analysis predicted +10.7 dBm at typical where the extracted core gives +5.62 dBm. We
took the two-tone deck at typical apart on scratch copies (not kept). With the quad's drains held
at their DC level by ideal sources, the current into them read +5.4 dBm on the lower product and
+10.0 dBm on the upper. With the LO buffer replaced by ideal sources of the same fundamental
(281 mV a side) both products fell below -68 dBc, +9.3 dBm, close to the series. Putting back the
buffer's own harmonics as ideal sources (30 mV of common mode at twice the LO, and a third harmonic
of 17 mV, -24 dBc) restored -61.4 dBc on the lower product. So the LO waveform sets the lower
product, and the moving drains set the upper one: the whole circuit read -63.3 and -61.3 dBc at
the quad outputs, and the follower added 1.4 dB to the lower product. The series held its drains
and drove a pure cosine, so it saw neither.

The model now solves the mixer's node equations over the LO period: both common-source nodes,
both outputs with RL, the bleeders and the output capacitors, the follower gates and the IF
outputs with the bench's load, with the LO waveform of each gate taken from the LO run to its
eighth harmonic. It gives +5.29 dBm at typical against the transistors' +5.62 dBm (runs/model.md).

## A single expression with the drain missed the third derivative

The device fit that the sizing uses (one expression in V_GS, weak to strong inversion) was
extended with the drain and the body: a forward and a reverse term for the triode region, a
threshold that moves with V_DS and V_SB, and channel-length modulation, eight parameters in all.
Fitted to the switch's sweep at typical over V_SB from 0 to 0.6 V it held the current to a few
percent, but its third derivative in V_GS was off by up to a factor of two in triode and near
V_DSAT, which is where the pair and the on switch spend part of the LO period (scratch fit, not
kept). The model therefore reads each device from its own sweep at the corner, on a grid in V_GS,
V_DS and V_SB, through weighted local polynomials (cavmix.devices.TerminalTable). The sizing keeps
its single expression, whose drain is held.

## The model held the bleeders' gate line

Against the settled two-tone IIP3 (30 to 130 ns, constant drift), the model with vbp held at its
LO-run level read 0.7 to 0.9 dB high: +5.41 against +4.73 dBm at typical, +3.66 against +2.87 dBm
at slow_cold and +3.50 against +2.62 dBm at fast_cold_low. Its fundamentals were within 0.03 dB
of the transistors' at both tones, but both IM3 products were 1.7 to 2.5 dB low. Scratch two-tone
runs at slow_cold on copies with ideal inductors (not kept) found the cause. Holding the quad
gates below the LO moved the IM3 by under 0.2 dB. Holding vbp below the LO raised the outputs'
common mode at 20 MHz from 2.37 to 3.12 mV, which is what the model gave (3.13 mV), and brought
both products within 1.2 dB of the model. The bleeders' gate-drain overlap, about 0.45 pF a side,
carries the outputs' common mode onto vbp, whose impedance the replica MPR sets, and the bleeders
feed it back. The common mode matters because each single-ended device mixes it with the
differential fundamental into both IM3 products. The model now solves vbp and the replica's drain,
with MPR and its cascode MC1 read from their own sweeps and R2 from the kit, and reads within
0.26 dB of the settled figure at every locked corner (runs/model.md).

## Noise figure over the stretch limit at typical and slow_hot

The .noise estimate gives a DSB noise figure of 12.8 dB at typical and 14.6 dB at slow_hot
against the stretch row's 12 dB (runs/noise.md), and the model's own budget agrees within a few
tenths of a dB (runs/model.md). The PMOS bleeders give 40 to 47 % of the output noise and the
transconductor pair about 30 %, as DR-9 of the design review expected. Lower bleeder noise needs
a lower bleeder gm, that is a longer or less driven bleeder, which costs the output headroom that
the IIP3 depends on. The stretch row gates nothing, and it is printed as missed.


## Two-tone IIP3 read high from the IF coupling tail

The signed-off IIP3 of the drawn core read 0.5 to 1.2 dB high. The IF followers were AC coupled
through 3 pF into about 46 kohm, a 150 ns time constant, and the IF tones switched on at t = 0
left a differential tail of about -1 mV at 30 ns. The 20 MHz product is one cycle of the 50 ns
record, and the drift terms could not tell one cycle from a tail, so the tail landed in that bin:
at slow_cold the same 400 ns run read +3.78, +0.99 and +0.76 dBm with the record started at 30,
35 and 40 ns, and +2.5 dBm from 100 and 200 ns records. The review of the drawn core found it by
moving the record's start. The followers are now DC coupled (160 um / 0.25 um, gates on the mixer
outputs), which also removes the vifb leg, and the two-tone post reads every record from five
starts and over two cycles (row window_agreement). The note on the fold-back in compression
above met the same coupling network from the large-signal side.

## Settled IIP3 under +4 dBm at the cold corners: the gain spread

With the tail gone the settled IIP3 was +2.8 dBm at slow_cold and +2.6 dBm at fast_cold_low. A
scratch probe in the design review traced it to the IF swing acting back through the stack at
1.08 V, about 1.2 dB of IIP3 for each dB of gain, and the gain spread 3.8 dB over the corners
(6.9 dB single tone at slow_hot to 10.7 dB at fast_cold) because the pair ran 2.0 mA everywhere
while gm followed the mobility and RL the rppd corner. The pair now takes its bias from a
degenerated leg in the bias block (MN2 at a lower density than the reference diode, rhigh and
rppd in its source), whose current falls with the mobility and with rhigh, 0.77 of typical cold
with wcs resistors and 1.37 hot with bcs. Single-tone gain now spans 7.5 to 8.1 dB.

Three things failed on the way (runs/iip3_attempts.md, attempt 6):
- The pair current rising 37 % at slow_hot took the quad and the vgq leg's PMOS into triode and
  the IIP3 there to +2.2 dBm. The tracked current was scaled to 1.6 mA at typical, and the vgq
  leg went onto a fixed mirror, since at 85 C a tracked leg left MP5 no VDS.
- With the bleeders a fixed share of the tracked pair current, RL dropped 0.24 V cold (bleeders
  short of VDS) and 0.35 V at slow_hot (quad short of VDS). With RL's current fixed instead, the
  bleeders carried 1.5 mA at slow_hot with 33 mV of margin and the IIP3 there fell to +1.6 dBm.
  The bleeders now carry 0.705 of the pair current less 0.17 mA, from a copy of the pair's replica
  less a fixed current, which keeps the RL drop at 0.26 to 0.32 V.
- The tracked LO tail left 38 mV of tail margin at slow_hot, where it carries 4.4 mA. Putting the
  tail on the fixed mirror gave the margin back but raised the LO at the cold corners, and their
  window spread went over 0.3 dB. The tail unit now runs at a third of the first cut's density.

## Bias nodes settling inside the two-tone record

After the change above every corner met +4 dBm settled, but the IIP3 read from record starts of
30 to 55 ns still spread 0.27 to 0.6 dB, with the 45 ns start the lowest. Subtracting each record
from itself one 50 ns period later (every tone is a multiple of 20 MHz, so the settled record
repeats exactly) showed the output common mode settling with 14 ns and the bleeder gate vbp with
15 ns after the LO starts, and vgq with 30 ns. vbp carries about 7 pF of the bleeders' gates behind the
replica MPR's 1/gm, and the bleeders' gate-drain capacitance kicks it when the LO's start moves
the outputs. A 2 pF cap on vgq and 2.2 kohm quad-gate bias resistors changed nothing (scratch
runs at typical). Twice the replica's current (MPR 1:5.7, its copy of the pair's replica at 1:2)
and twice the vgq leg's (150 uA) brought the spread to 0.10 to 0.27 dB.

Later, with the hot crossings repaired (MN2 at 24 fingers, R1 and R2 shorter), the fast_cold
spread came back at 0.38 dB. There the settled IIP3 is +6.8 dBm, so its IM3 is about 44 uV and a
2 uV transient moves it by 0.4 dB. Biasing the LO buffer's input from a leg of its own took the
kick off vgq (vgq then settled with 4 ns) and left the spread as it was. Running the same deck
with the bench's DC blocks at 5 pF and 80 pF instead of 20 pF (scratch runs, the bench unchanged)
gave 0.06 and 0.44 dB: the RF DC blocks hang on ct through the 50 ohm match at low frequency, and
ct relaxed with 17 ns behind the replica's 1/gm after the LO's start had moved the pair's drains.
A second replica stack on ct in the bias block (MRB1, MRB2, fed like the first) halves ct's
impedance, and the spread is now 0.08 to 0.13 dB at the five corners.

## A long let line stops ngspice

With three more bias devices in the headroom bench, ngspice stopped with "tvprintf failed" and
exit 255 on the line that takes the least margin over every bias leg, about 510 characters long.
The bench now takes that minimum over groups of eight legs first.
