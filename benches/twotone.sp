cavmix two-tone bench: 2.440 and 2.460 GHz at -25 dBm each, LO 0 dBm at 2.400 GHz, record to 130 ns
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=25.15m rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 130n 0 1p

* The whole record is written. The post reads the specification's figures over 30 to 80 ns,
* and the IIP3 again from later 50 ns starts and over 30 to 130 ns, two cycles of 20 MHz,
* so that a settling tail in the one-cycle bin shows as a spread between the readings.
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata twotone.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
