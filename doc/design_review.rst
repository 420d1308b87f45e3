Design review
=============

The plan of cavmix was reviewed before any design work, by reading and hand calculation only,
for three kinds of failure: ordinary operation at typical, limits and mode changes, and the
budgets. Each finding below was checked against the kit's files and the plan's own numbers
before the plan was changed. The last column names the test or run that now covers it, or says
plainly that nothing covers it yet and why. Benches and rows are named as in the sign-off
configuration, which prints every figure at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The load carried the difference of pair and bleeder currents from two unrelated
       references, so a 15 % pair error moved the RL drop by 50 % at slow_cold: bleeders in
       triode (gain near -1 dB) or the follower cut off.
     - The bleeder gate comes from a replica leg in the bias block, so bleeder and pair
       currents are ratios of one reference.
     - headroom bench at every corner: ``rl_drop_v``, and the rows ``bleeder_headroom``
       (met, 86.6 mV at slow_hot against 80 mV, and with eight seeds at typical) and
       ``pair_current``.
   * - DR-2
     - high
     - A 400 ohm LO buffer load against 180 to 350 fF gave a pole at 1.1 to 2.2 GHz, so the
       quad saw 0.22 to 0.34 V of LO instead of the 0.4 V that the analysis assumed.
     - The LO buffer is sized against its real load, and the analysis takes the amplitude
       measured at the quad gates.
     - Row ``lo_drive`` on the lobuf bench at every corner (the whole mixer as load, with the
       drawn quad extracted; met, 495 mV at slow_hot). The sizing run takes its LO amplitude
       from that bench at typical.
   * - DR-3
     - high
     - With DC coupling the quad gates sat at 0.88 V at slow_cold where the stack needed
       0.97 V, so either the pair left saturation or the LO was capped near 0.22 V.
     - The LO is coupled through cap_cmim and the quad gates are biased from vgq, a wide-swing
       leg.
     - headroom bench at every corner, rows ``pair_saturated`` and ``quad_headroom`` over the
       LO period.
   * - DR-4
     - high
     - A diode replica at VDS = VGS ran the pair 5 to 40 % low against drains at 0.26 to
       0.47 V, and 7 % high while the LO switched.
     - A 1:8 replica of M1 under a 1:8 copy of a conducting quad pair, gate at vgq, with the
       diode taken from the top drain.
     - The row ``pair_current`` holds the headroom bench's ``pair_error_pct`` (the pair's
       current averaged while the LO runs) within 10 % at every corner and with eight seeds at
       typical.
   * - DR-5
     - high
     - Adding C_cs after the Fourier step gives a linear term only, so the predicted IM3 fell
       monotonically with LO amplitude and the chosen point would be the largest allowed.
     - The series solves the common-source node with C_cs over one LO period, takes the kernels
       to third order, and takes the Fourier terms last.
     - Tests in ``test_series.py``: the zero-frequency and zero-capacitance limits equal the
       low-frequency series, for the pair and for the whole network. ``make maps``
       (runs/model_maps.md) maps the model's IIP3 against the LO at every corner: the optimum
       lies at 509 to 669 mV, and the delivered LO is within 0.25 dB of it, just below it at
       three corners and 36 mV above it at slow_cold. ``make lo_sweep`` (runs/lo_sweep.md) puts
       the transistors beside it, with the IIP3 at typical within 0.1 dB of its +5.62 dBm peak
       from 563 to 614 mV. With a tenth of C_cs the model at typical peaks near 1.2 times the
       delivered LO instead of 1.1 times, and 0.7 dB higher.
   * - DR-6
     - high
     - The DC-coupled IF stack needed 1.12 V at slow_cold from 1.08 V.
     - Follower gates coupled through cap_cmim and biased from vifb, with current sinks kept;
       the extractor fits drift terms. Later the coupling network's tail was found in the
       two-tone record (RV-1), and the followers are now DC coupled at a lower VGS
       (160 um / 0.25 um).
     - Row ``sink_headroom``: sink margin at the IF trough, 134.5 mV at the least (slow_hot).
       Extractor tests ``test_settling_output_keeps_im3`` (a listed miss for both drift fits)
       and ``test_if_harmonics_stay_out_of_im3``.
   * - DR-7
     - medium
     - ss with high rppd and ff with low rppd cancel in gain; ss at 85 C with low rppd gave
       1.7 dB less gain than the old slow corner.
     - The locked corners cross them: slow_hot has bcs passives and fast_cold wcs.
     - All four corners run in CI. Seven crossings outside them run from ``make crossings``
       (runs/crossings.md); see FC-7.
   * - DR-8
     - medium
     - Dropping a drawn block's wire loads could hide what its layout adds.
     - Each net's estimate is split into block shares and the top routing's share.
     - The split is in the top level; the drawn blocks' shares are gone and the top's stay.
       runs/extraction.md compares the extracted capacitance of rf, cs, ct, lo_q and out with
       the shares it replaced.
   * - DR-9
     - medium
     - The noise budget left out the bleeders, whose gm exceeds the pair's.
     - Bleeders budgeted in the noise figure, which is expected to miss its stretch row.
     - noise bench at every corner, the stretch row ``noise_figure`` (an estimate from .noise at
       16 frozen LO phases, runs/noise.md): 12.8 / 11.9 / 14.6 / 11.5 dB, missed at typical and
       slow_hot. The bleeders give 44 to 48 % of the output noise. The model's own budget
       (model bench, runs/model.md) puts them at 38 to 42 % and its estimate within 0.2 dB of
       the bench's.
   * - DR-10
     - medium
     - The 2 pF load modulates a 0.4 mA follower by about 20 % at 60 to 80 MHz, which limits
       the IF buffer's IIP3 share.
     - Followers carry 0.5 mA a side.
     - twotone bench at every corner. The model bench takes the followers with their sinks,
       gate network and the 2 pF load into its equations and prints the IIP3 of each block alone
       (runs/model.md): the followers alone give +18.9 dBm at typical, far above the others.

Review of the first cut
-----------------------

The first whole circuit was reviewed at the four locked corners. The findings, with the test or
run that now covers each. Figures are from the ``signoff run`` of 2026-12-25 on the extracted
core (transconductor, quad and load from Magic's extraction, the other blocks as schematics)
unless a run is named. The repairs changed sizes and the inside of the LO buffer (its input is
now AC coupled and its gates biased from vgq, within the coupling caps and gate bias resistors
that the plan gives that block); no block or port of the plan changed, so no fresh review of
the plan was held. The LO buffer draws 3.2 mA against the plan's 2.4 mA (doc/failures.md).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - high
     - IIP3 short at every corner (+1.18 dBm at best, -0.09 at slow_cold); 4.8 dB of gain
       spread; bleeders 14 mV from triode at slow_hot.
     - Wider bleeders with a lower replica ratio, output caps to vdd, LO buffer loads raised,
       bias legs resized (runs/iip3_attempts.md, attempts 4 and 5).
     - Row ``iip3`` at every corner: +5.62 / +3.78 / +4.46 / +5.24 dBm (typical, slow_cold,
       slow_hot, fast_cold), with gain 6.47 dB at slow_hot. Those figures read 0.5 to 1.2 dB
       high (RV-1). With the tracking bias the settled IIP3 is +4.52 dBm at slow_hot and more
       elsewhere; the aim of +5 dBm at the worst corner is still not met.
   * - FC-2
     - high
     - ct_settles could not fail: a 300 ns deck judged against its own last 50 ns, ct alone.
     - The powerup deck runs 3 us against levels from a 1.5 us steady run and watches ct, vgq,
       vbp, vifb, vbn_lo and vbn_if in 20 ns means. It found vgq still 3 % low after 3 us and
       then ct overshooting by up to 26 mV; both were mended (doc/failures.md).
     - Rows ``ct_settles``, ``bias_settles`` and ``ct_no_ringing`` at every corner.
       ``make slow_start`` (runs/slow_start.txt) reruns the deck with 100 pF and 1 nF DC
       blocks: ct settles in 460 ns with 100 pF, so that old case no longer fails, and
       ct_settles fails with 1 nF.
   * - FC-3
     - high
     - The vgq leg's PMOS in triode at 1.08 V, the vifb leg at slow_hot, vbp cascode at 3 to
       6 mV.
     - PMOS mirror at low density (8 um x 1 um fingers), shortened vgq and vifb stacks, the vgq
       leg at 75 uA.
     - Row ``bias_legs_saturated``: the least VDS - VDSAT of every bias leg, 5.8 mV at
       slow_hot (the vgq leg's PMOS), 30 to 37 mV elsewhere.
   * - FC-4
     - high
     - Replicas judged without mismatch; eight seeds put the pair up to 11.9 % high.
     - 1:4 transconductor replica (MR1 16.8 um), wider bleeder replica.
     - Rows ``pair_current_seeds``, ``pair_saturated_seeds``, ``quad_headroom_seeds`` and
       ``bleeder_headroom_seeds``, eight fixed seeds at typical: pair -1.2 to +4.6 %, margins
       at least 16 mV, 108 mV and 111 mV.
   * - FC-5
     - medium
     - The bleeder replica in triode at fast_cold, the bleeders 9 % high.
     - Replica resized with the bleeders (1:11.3) and its drain resistor lengthened.
     - Rows ``bleeder_headroom`` and ``bias_legs_saturated`` (the replica MPR is one of the
       legs) at every corner.
   * - FC-6
     - high
     - lo_p peaked at 1.43 V at fast_cold from a 0.91 vdd common mode.
     - The LO input is AC coupled inside the buffer and its gates are biased from vgq.
     - Row ``lo_peak_voltage``: 1.247 V at fast_cold against 1.32 V.
   * - FC-7
     - high
     - A crossing (ff, 1.08 V, 85 C, bcs) with 1.5 mV of bleeder margin and +0.66 dBm.
     - ``make crossings`` runs the short benches and the two-tone deck at seven crossings
       from crossings/cavmix_crossings.toml, outside CI.
     - runs/crossings.md. fast_cold_low became the fifth locked corner (RV-6); the misses
       that remain stand in signoff/pending with their figures.
   * - FC-8
     - medium
     - The IF output folds back above -3 dBm.
     - Explained: the IF followers clip first, and the transconductor's rectified current
       pulls their AC-coupled gates down for about 150 ns (doc/failures.md).
     - ``make compression`` (runs/compression.md); the datasheet shows the curve and states the
       fold-back. That record is of the AC-coupled followers and was not rerun after they were
       DC coupled.
   * - FC-9
     - medium
     - The IF output drifts inside the two-tone record; IIP2 moves with its drift fit.
     - At first the IIP2 deck settled 100 ns before its record and the two-tone drift was left.
       It is now removed at its source: the followers are DC coupled and the bias nodes settle
       inside the 30 ns before the record (RV-1).
     - Row ``window_agreement`` at every corner; ``make drift`` (runs/drift.md); the IIP2 bench
       reads the even part (RV-2).
   * - FC-10
     - high
     - The analysis holds the quad's drains; +10.3 dBm predicted against +1.18 dBm.
     - The model solves the mixer's node equations over the LO period (cavmix.series,
       PeriodicNetwork): both common-source nodes with C_cs, the outputs with RL, bleeders and
       their capacitors and the follower gates on them, and the IF load, each device read in
       V_GS, V_DS and V_SB from its sweep at the corner. Scratch runs found a second cause that the finding did
       not name: the LO buffer's third harmonic (-24 dBc) and its common mode at twice the LO set
       the lower IM3 product, so the model takes each gate's LO waveform to its eighth harmonic
       from the LO run.
     - Row ``model_iip3`` at every corner (model bench), now against the settled figure (RV-3).
       Tests in
       ``test_series.py``: with the drains held it equals the pair series, square-law devices
       give the hand-derived IM3, and the zero-frequency limit equals the network without
       capacitance.

Review of the drawn core
------------------------

The signed-off mixer with its core drawn was read again as at a design review: netlists,
extractions, layout pictures, benches, the model, the noise bench and the pending list, with
waveforms and scratch runs on copies. Figures below are from ``signoff run
signoff/cavmix.toml`` of 2026-12-25 (five locked corners; transconductor, quad and load from
their extraction, the other blocks as schematics) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - high
     - The two-tone IIP3 read 0.5 to 1.2 dB high: the AC-coupled IF followers (3 pF into about
       46 kohm) left a 170 ns tail that landed in the one-cycle 20 MHz bin, and slow_cold read
       +3.78, +0.99 and +0.76 dBm from record starts of 30, 35 and 40 ns.
     - Followers DC coupled (160 um / 0.25 um, gates on the mixer outputs), LO buffer bias
       resistors at 5 kohm, a constant drift term for the two-tone plan, and the bias nodes made
       to settle inside 30 ns: a faster bleeder replica, a 150 uA vgq leg and a second replica
       stack on ct (doc/failures.md). Every corner then needed more margin, so the pair's bias
       now tracks temperature and the resistor corner (see the review of the tracking bias).
     - Rows ``window_agreement`` (IIP3 from starts of 30, 35, 40, 45 and 55 ns and over 30 to
       130 ns, within 0.3 dB of the 30 to 80 ns reading) and ``iip3_settled`` (at least
       +4 dBm) at every corner: spreads of 0.10 / 0.09 / 0.08 / 0.13 / 0.13 dB, settled IIP3 +6.10 / +5.13 / +4.52 / +6.80 / +5.60 dBm (typical, slow_cold, slow_hot, fast_cold, fast_cold_low).
       Tests ``test_tail_spreads_the_windows``, ``test_coupled_floor_spreads_the_windows`` (a
       floor network with a 153 ns coupling network) and ``test_tail_free_record_reads_alike_from_every_start``;
       ``test_tail_keeps_im3_in_the_specification_window`` is a listed miss of the extractor
       (a 1 mV, 170 ns tail reads -62.5 dBc against -55 dBc; the row catches it).
   * - RV-2
     - high
     - IIP2 of +29.5 dBm, "systematic", was the same tail in the 10 MHz bin; the symmetric
       schematic read +28.9 dBm.
     - The iip2 bench runs each seed twice with the RF drive inverted and reads the 10 MHz
       product from the even part, after 60 ns of settling (runs/iip2_settling.md). The failure
       note and the datasheet say what the old figure was.
     - Stretch row ``iip2`` (four seeds at typical): +46.0 dBm worst of four seeds and +73.4 dBm at best (``signoff run``, 2026-12-25); the stretch aim of +50 dBm is not met. ``test_symmetric_schematic_reads_no_im2``:
       the schematic with no mismatch reads below -100 dBc (-238 dBc when written).
       ``test_iip2_rerun_must_be_inverted`` fails a second record that is not inverted.
   * - RV-3
     - high
     - The model row agreed with two-tone figures that read 0.5 to 1.2 dB high. Against the
       settled IIP3 the model read 0.7 to 0.9 dB high (typical, slow_cold, fast_cold_low), with
       both IM3 products 1.7 to 2.5 dB low and the fundamentals right.
     - The model bench runs the two-tone stimulus to 130 ns and compares with the reading over
       30 to 130 ns with a constant drift term. Scratch runs with vbp held showed what the model
       left out: the bleeders' gate line, which the outputs' common mode moves through the
       bleeders' gate-drain overlap. The model solves vbp with the replica that drives it
       (doc/failures.md). Its gain is now referred to the port as the bench's is.
     - Row ``model_iip3`` at every corner (``make model``, runs/model.md): +6.43 / +5.56 /
       +4.41 / +7.69 / +6.20 dBm against +6.10 / +5.13 / +4.52 / +6.80 / +5.60 dBm (typical,
       slow_cold, slow_hot, fast_cold, fast_cold_low), within 0.90 dB. Before the bias block
       tracked temperature the same bench read within 0.26 dB; the largest error is now at
       fast_cold, where the settled IIP3 is highest and the IM3 smallest. ``test_transistor_figure_is_the_settled_reading``
       in ``test_model.py``.
   * - RV-4
     - medium
     - Each block configuration simulated the other drawn blocks as schematics, which had lost
       their wire-load shares, so converts_drawn read up to 0.56 dB high at slow_hot.
     - Every block configuration includes the other drawn blocks' merged extractions
       (build/merged/).
     - Rows ``converts_drawn`` of signoff/cavmix_gm.toml, cavmix_quad.toml and cavmix_load.toml
       at five corners; the LO buffer, IF buffer and bias configurations carry the same row,
       pending until those blocks are drawn.
   * - RV-5
     - medium
     - The headroom bench read over 15 to 40 ns, before the circuit settled; by 350 to 400 ns
       the slow_cold quad margin had fallen from 56.3 to 50.7 mV.
     - Every margin is read over 15 to 40 ns and over 100 to 125 ns and the worse kept; the
       settled window was chosen from 25 ns windows to 400 ns at slow_cold
       (runs/headroom_settling.md).
     - Every headroom row at five corners and with eight seeds at typical; ``test_the_worse_window_is_kept``
       in ``test_headroom.py``.
   * - RV-6
     - high
     - fast_cold_low had 33.5 mV of quad margin and 1.6 mV of pair margin; the bias legs MC0 and
       MPR were in triode at ff and 85 C.
     - fast_cold_low is a locked corner. The bleeders now carry 0.705 of the pair current less
       0.17 mA from a copy of the pair's replica, so RL's drop follows the pair; MC0 and the
       bleeder replica got their VDS back (R1 0.3 kohm, R2 0.7 kohm); with the tracking bias the
       cold corners run less gain.
     - All headroom rows at fast_cold_low (quad 141.8 mV, pair 83.8 mV). ``make
       crossings`` (runs/crossings.md) at eight crossings: bias legs met everywhere; two
       crossings at 1.08 V, 85 C with the highest resistors still miss the quad margin and the
       settled IIP3, listed in signoff/pending with the cause.
   * - RV-7
     - low
     - The model took each device's junction areas in Magic's drain and source order, not by
       net: C_cs read about 14 fF high and the outputs about 8 fF low.
     - Each device of a role is turned so that its drain is the role's drain net, and its ad, as,
       pd and ps go with the ends that they belong to. Each device's capacitance is read on its
       own. At typical C_cs reads 215.4 fF by net against 230.4 fF in the drawn order, the
       outputs 8.9 fF more, and the model IIP3 moves by 0.04 dB.
     - ``test_a_turned_finger_takes_its_junctions_by_net`` and
       ``test_a_turned_finger_gives_the_same_capacitance_by_net`` in ``test_model.py``: a finger
       drawn with its drain on cs_p and one with its drain on out_p give the same capacitance on
       each net, and the first taken in its drawn order would put the larger junction on cs_p.
   * - RV-8
     - low
     - Layout: the quad's p trunks all on one side, the transconductor's p tracks 3 um longer,
       the load's resistor guard rings floating.
     - Not mended in this step: the repairs come with the drawing of the LO buffer, IF buffer and
       bias, where the core is redrawn around them. The LO at the IF output stays at
       0.49 mV worst of 16 seeds.
     - Nothing yet; runs/extraction.md will hold the extracted differential-pair capacitances.

Review of the next steps
------------------------

One reviewer read the specification and the plan's steps after the drawn core (dynamic range,
power-down and the rest drawn, quadrature mode) and the fifth corner.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - NR-1
     - high
     - Two late windows inside a 150 ns time constant cannot show the steady state.
     - The IF path leaves no tail, and the row compares record starts and a two-cycle record
       with the specification's window.
     - RV-1's rows.
   * - NR-2
     - high
     - Leaving power-down with the LO running drives the coupled quad and follower gates 0.25
       to 0.45 V below vss.
     - Sequenced power-down in the bias block. The follower gates are no longer coupled.
     - Not built yet: the power-down input is the next step.
   * - NR-3
     - high
     - Dumping the bench's 100 uA to vss hides 120 uW.
     - The reference stops with pd in the benches and the row counts vdd and ibias together.
     - Not built yet, with NR-2.
   * - NR-4
     - high
     - A copy of the LO buffer behind an RC polyphase is underdriven at slow_hot.
     - A preamplifier and an LO chain budget at both extreme corners.
     - Not built yet: the quadrature mode comes after the power-down step.
   * - NR-5
     - medium
     - The margin targets (11 mW, NF 12 dB at slow_hot, more IIP3) cannot all hold.
     - Power within 16 mW, aiming at 13 mW; NF 12 dB aimed at typical only.
     - ``supply_power`` (10.45 mW at typical) and the noise bench at every corner
       (13.17 / 12.54 / 14.28 / 12.46 / 12.52 dB, an estimate from .noise), the stretch row missed at typical; the tracking bias
       runs the pair at 1.6 mA at typical and cost about 0.4 dB of it (runs/noise.md).

Review of the tracking bias
---------------------------

The pair's bias from a degenerated leg, the bleeder split, the DC-coupled followers and the
restated pair_current row changed the plan, so the change was reviewed before it was built, by
reading and hand calculation with single-device operating points of kit devices, by reviewers who
had no part in it and got only the specification, the plan and the change. The first reviewer's
copy of the change came without its text, so it reviewed the direction that the plan's
dynamic-range step sets out (AR-1 to AR-11); a second reviewer then got the change in full (CR-1
to CR-10). Figures are from the sign-off run named above and from ``make crossings``
(runs/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-1
     - high
     - The change reached the first reviewer without its text.
     - A second reviewer got the whole change.
     - CR-1 to CR-10 below.
   * - AR-2
     - high
     - Holding gm times R constant needs 2.81 mA a side at slow_hot, which takes the quad about
       120 mV into triode there.
     - The tracked current is scaled to about 1.6 mA at typical and 2.0 mA at slow_hot, the vgq
       leg stays on a fixed mirror, and RL carries a fixed part of its current.
     - Row ``quad_headroom`` at five corners: 57.5 mV at slow_hot, the least.
   * - AR-3
     - high
     - The pair_current row at 2.0 mA fails by design once the current tracks; restated against
       the replica alone it bounds no absolute current.
     - pair_current (a project row) is held to four times the replica's current, and a second
       row, ``pair_bias_range``, holds the pair between 1.0 and 2.5 mA a side.
     - Both rows at five corners and the crossings; pair_current also with eight seeds.
   * - AR-4
     - medium
     - The replica cannot see the pair's drain swing, which raises the pair's average current
       4 to 9 % at L = 0.13 um, nor the replica-to-pair mismatch.
     - None new: the row measures the pair's average current while the LO runs.
     - ``pair_current``: 1.0 to 3.8 % at five corners; ``pair_current_seeds``.
   * - AR-5
     - high
     - A DC-coupled follower of 50 um / 0.13 um leaves the sink -54 mV at slow_cold.
     - The followers are 160 um / 0.25 um, with a VGS near 0.45 V.
     - ``sink_headroom``: 134.5 mV at the least.
   * - AR-6
     - medium
     - With a fixed bleeder share RL drops only 0.26 V cold and the bleeders enter triode.
     - The bleeders carry 0.705 of the pair current less 0.17 mA.
     - ``bleeder_headroom``: 105.5 mV at the least, at every corner.
   * - AR-7
     - medium
     - With tracking, the worst resistor corner changes; ss/1.08 V/-20 C/bcs and
       ff/1.08 V/85 C/bcs are not locked.
     - Both are in ``make crossings`` with two more hot crossings (CR-5).
     - runs/crossings.md.
   * - AR-8
     - medium
     - A constant-gm leg is a self-biased loop with a zero-current state that needs start-up and
       keeps running without the reference.
     - Not applicable: the leg is a degenerated mirror device driven from the reference diode, with
       no loop; with the reference off every current is off.
     - Rows ``bias_settles`` and ``ct_settles`` (power-up with the LO running) at five corners.
   * - AR-9
     - low
     - The pair's own third-order null moves away from the tracked current.
     - None: the settled two-tone figure is what is judged.
     - ``iip3_settled`` at five corners and the model bench's share of each block (runs/model.md).
   * - AR-10
     - low
     - The noise figure rises with less pair gm at the cold corners and stays near 12.8 dB at
       typical.
     - Recorded: the stretch row stays missed.
     - Noise bench at five corners (an estimate from .noise), runs/noise.md.
   * - AR-11
     - low
     - A PMOS diode replica at 0.65 V against bleeders at 0.30 V gives 6 % less bleeder current.
     - The bleeder replica takes its VDS through R2, near the bleeders' own.
     - ``rl_drop_v`` and ``bleeder_ma`` printed by the headroom bench at every corner.
   * - CR-1
     - high
     - The plan states a 1:8 replica where the change needs 1:4.
     - The replica has been 1:4 (MR1 16.8 um against 64 um) since the corners were closed; the bias
       block states it once.
     - The headroom bench prints the replica's current (``replica_ma``), the pair's, the bleeders'
       and RL's drop at every corner.
   * - CR-2
     - high
     - The tracked LO tail spreads the LO from 0.47 to 0.68 V, and the quad margin falls with it.
     - Kept tracked, with the tail at a third of the first cut's density: the LO tail on the fixed
       mirror raised the cold corners' LO and their window spread over 0.3 dB
       (runs/iip3_attempts.md, W11).
     - ``lo_drive`` 464 to 548 mV over five corners, ``quad_headroom`` and ``lo_peak_voltage``.
   * - CR-3
     - high
     - A bleeder copy at 1/32 of M1 mismatches the replica by 8 %, which moves RL's drop by 41 mV.
     - The copy is half the replica's size (MB1 8.4 um, MB2 16 um). It sits in the bias block, not
       beside the replica; that placement comes with the bias block's layout.
     - ``bleeder_headroom_seeds`` and ``quad_headroom_seeds``, eight seeds at typical:
       bleeder margin 97.1 mV and quad margin 176.5 mV at the least, pair current -1.8 to
       +4.1 % of its replica's ratio.
   * - CR-4
     - medium
     - The new leg's stack does not fit at slow_hot: MN2's source 0.21 V up, the cascode in
       triode, MN2 at -0.04 to -0.12 V.
     - MN2 at 24 fingers (source near 0.15 V), MC2 with twice MC1's fingers, R1 0.3 kohm.
     - ``bias_legs_saturated`` (MN2 and MC2 among the legs): 4.3 mV at the least (the vgq
       leg's PMOS at slow_hot), and met at every crossing.
   * - CR-5
     - medium
     - ss/1.08 V/85 C/wcs and ff/1.08 V/85 C/wcs are uncovered and have the largest RL drop.
     - Both added to ``make crossings``.
     - runs/crossings.md: both miss the quad margin (24.8 and 29.2 mV) and the settled IIP3
       (+3.47 and +3.64 dBm). The vgq leg's fixed current sets cs high where rhigh's highest corner
       lowers the tracked pair current. Listed in signoff/pending, not mended.
   * - CR-6
     - medium
     - The pair at 1.6 mA at typical raises the noise figure, and the change has no noise budget.
     - Recorded with the figure.
     - Noise bench, runs/noise.md; the stretch row is listed in signoff/pending.
   * - CR-7
     - medium
     - The restated row passes a fault of the new leg.
     - Row ``pair_bias_range`` (1.0 to 2.5 mA a side).
     - That row at five corners and the crossings; no planted fault of the leg yet.
   * - CR-8
     - low
     - Power restated.
     - Measured.
     - ``supply_power``: 10.45 mW at typical.
   * - CR-9
     - low
     - The IF sinks track too.
     - Stated in the IF buffer's schematic.
     - ``sink_headroom``.
   * - CR-10
     - low
     - The 5 kohm LO bias resistors take about 8 to 13 ns at wcs and -20 C.
     - None beyond the row.
     - ``window_agreement`` at slow_cold and fast_cold_low.
