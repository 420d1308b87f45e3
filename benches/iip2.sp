cavmix IIP2 bench: 2.440 and 2.450 GHz at -25 dBm each, LO 0 dBm at 2.400 GHz, each sample run again with the RF inverted
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.45g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 160n 0 1p

* 60 ns of settling, then a 100 ns record, one cycle of the 10 MHz difference tone. The second
* run keeps the sample's mismatch and turns both tones over, so the post reads the difference
* tone from half the sum of the two records, where anything that follows the RF's sign cancels,
* and the fundamentals from half their difference (runs/iip2_settling.md).
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata iip2.txt v(port_p) v(port_n) v(if_p) v(if_n)
alterparam rf_sign=-1
reset
run
wrdata iip2_inverted.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
