cavmix LO buffer bench: LO 0 dBm at 2.400 GHz into the whole mixer, read at the quad gates
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(xdut.lo_qp) v(xdut.lo_qn) i(vdd)
.tran 1p 20n 0 1p

* record from 10 ns
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata lobuf.txt v(xdut.lo_qp) v(xdut.lo_qn)
.endc
.end
