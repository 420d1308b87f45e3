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

## LO drive lost with the wider quad

The LO buffer was sized against the 24 um quad and delivered 0.49 V at typical and 0.42 V at
slow_hot. The 64 um quad adds about 80 fF to each LO net, and the buffer now delivers 0.44 V at
typical and 0.37 V at slow_hot, under the 0.4 V of the plan. The sizing run now takes the 0.44 V
measured by the lobuf bench. The buffer is not resized yet, so the lo_drive row is pending.

## Power-up slowed by the bench's DC blocks

The first power-up runs showed ct rising at 1.3 V/us and still moving at 300 ns. The replica's
250 uA was charging the bench's 100 pF DC blocks through the two 50 ohm match resistors, not
the 3.5 pF of ct. The DC blocks are now 20 pF (3.3 ohm at 2.4 GHz), and ct settles within 1 % in about 200 ns with under 1 mV of overshoot at every corner.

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
