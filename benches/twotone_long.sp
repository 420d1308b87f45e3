cavmix long two-tone bench: the two-tone stimulus run to 230 ns, with a late record from 180 to 230 ns
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 230n 0 1p

* The record is written whole, so the early window (30 to 80 ns) of the short
* deck can be read from the same run. Each common-mode average spans 5 ns, an
* exact number of LO periods, at both ends of both windows.
.control
run
let if_cm = (v(if_p) + v(if_n)) / 2
meas tran cm_early_start avg if_cm from=30n to=35n
meas tran cm_early_end avg if_cm from=75n to=80n
meas tran cm_late_start avg if_cm from=180n to=185n
meas tran cm_late_end avg if_cm from=225n to=230n
let cm_early_v = cm_early_start
let cm_late_v = cm_late_start
let cm_drift_early_mv = 1e3 * (cm_early_end - cm_early_start)
let cm_drift_late_mv = 1e3 * (cm_late_end - cm_late_start)
echo "cm_early_v = $&cm_early_v"
echo "cm_late_v = $&cm_late_v"
echo "cm_drift_early_mv = $&cm_drift_early_mv"
echo "cm_drift_late_mv = $&cm_drift_late_mv"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata twotone_long.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
