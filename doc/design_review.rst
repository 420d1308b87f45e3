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
       the extractor fits drift terms.
     - Row ``sink_headroom``: sink margin at the IF trough. Extractor tests
       ``test_settling_output_keeps_im3`` (a listed miss, see below) and
       ``test_if_harmonics_stay_out_of_im3``.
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
       slow_hot, fast_cold), with gain 6.47 dB at slow_hot. Not closed: the aim of +5 dBm at
       the worst corner, which needs the gain spread (3.5 dB) narrowed.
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
     - runs/crossings.md. The misses that it records stand in signoff/pending with their
       figures; none is kept as a fifth corner yet.
   * - FC-8
     - medium
     - The IF output folds back above -3 dBm.
     - Explained: the IF followers clip first, and the transconductor's rectified current
       pulls their AC-coupled gates down for about 150 ns (doc/failures.md).
     - ``make compression`` (runs/compression.md); the datasheet shows the curve and states the
       fold-back.
   * - FC-9
     - medium
     - The IF output drifts inside the two-tone record; IIP2 moves with its drift fit.
     - The IIP2 deck settles 100 ns before its record. The two-tone drift is not reduced at
       its source: it comes from the pair current changing when the LO starts, through the
       follower coupling network's 150 ns time constant, and the cures cost gain.
     - ``make drift`` (runs/drift.md) reads the same records at 30 to 80 ns and 180 to 230 ns
       at every corner; ``make iip2`` (runs/iip2.txt). Not closed: the late windows read the
       IIP3 lower than the specification's window does.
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
     - Row ``model_iip3`` at every corner: +4.82 / +3.03 / +3.86 / +4.81 / +2.85 dBm against
       +4.73 / +2.87 / +4.05 / +4.56 / +2.62 dBm (typical, slow_cold, slow_hot, fast_cold,
       fast_cold_low), within 0.26 dB (runs/model.md). ``test_transistor_figure_is_the_settled_reading``
       in ``test_model.py``.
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
