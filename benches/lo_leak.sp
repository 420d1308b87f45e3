cavmix LO leakage bench: LO 0 dBm at 2.400 GHz alone, RF ports terminated
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(if_p) v(if_n)
.tran 1p 40n 0 1p

* record from 15 ns
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lo_leak.txt v(if_p) v(if_n)
.endc
.end
