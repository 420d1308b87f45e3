cavmix two-tone bench: 2.440 and 2.460 GHz at -25 dBm each, LO 0 dBm at 2.400 GHz
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 80n 0 1p

* 30 ns of settling, then a 50 ns record
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata twotone.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
