cavmix IIP2 bench: 2.440 and 2.450 GHz at -25 dBm each, LO 0 dBm at 2.400 GHz
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.45g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 200n 0 1p

* 100 ns of settling, then a 100 ns record with the difference tone alone at 10 MHz.
* The IF coupling network drifts for about 80 ns after the LO starts (runs/drift.md), and
* the 10 MHz bin is one cycle of the record, so it takes the drift that is left.
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata iip2.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
