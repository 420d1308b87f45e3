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
       (pending, 14 mV at slow_hot) and ``pair_current``.
   * - DR-2
     - high
     - A 400 ohm LO buffer load against 180 to 350 fF gave a pole at 1.1 to 2.2 GHz, so the
       quad saw 0.22 to 0.34 V of LO instead of the 0.4 V that the analysis assumed.
     - The LO buffer is sized against its real load, and the analysis takes the amplitude
       measured at the quad gates.
     - Row ``lo_drive`` on the lobuf bench at every corner (the whole mixer as load; pending,
       374 mV at slow_hot). The sizing run takes its LO amplitude from that bench at typical.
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
     - convert bench prints ``pair_p_ma`` and ``pair_n_ma`` while the LO runs, and the row
       ``pair_current`` holds the headroom bench's ``pair_error_pct`` within 10 % at every
       corner.
   * - DR-5
     - high
     - Adding C_cs after the Fourier step gives a linear term only, so the predicted IM3 fell
       monotonically with LO amplitude and the chosen point would be the largest allowed.
     - The series solves the common-source node with C_cs over one LO period, takes the kernels
       to third order, and takes the Fourier terms last.
     - Tests in ``test_series.py``: the zero-frequency and zero-capacitance limits equal the
       low-frequency series. Recorded run ``make lo_sweep`` (runs/lo_sweep.txt): at 0.28, 0.37,
       0.44 and 0.48 V of LO at the quad the transistors give +2.4, +1.2, +1.2 and +1.1 dBm,
       where the sizing run predicts 6.4 to 11.2 dBm, rising to its optimum at 0.61 V. The
       analysis holds the quad's drains, and the output network that it leaves out sets the
       transistor IIP3 (runs/iip3_attempts.md), so the optimum is not confirmed.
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
     - All four corners run in CI. The remaining crossings are not run yet.
   * - DR-8
     - medium
     - Dropping a drawn block's wire loads could hide what its layout adds.
     - Each net's estimate is split into block shares and the top routing's share.
     - The split is in the top level. Nothing is drawn yet, so no extraction is compared.
   * - DR-9
     - medium
     - The noise budget left out the bleeders, whose gm exceeds the pair's.
     - Bleeders budgeted in the noise figure, which is expected to miss its stretch row.
     - Not covered yet: the noise bench is not built and stands in the pending list.
   * - DR-10
     - medium
     - The 2 pF load modulates a 0.4 mA follower by about 20 % at 60 to 80 MHz, which limits
       the IF buffer's IIP3 share.
     - Followers carry 0.5 mA a side.
     - twotone bench at every corner. The IF buffer's own IM3 from a block run is not
       recorded yet.
