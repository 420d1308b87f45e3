cavmix input match bench: differential S11 from 2.3 to 2.5 GHz, LO held at balanced crossover
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0 rf_ac=0.5 supply_start=1

* S11 of the mixer's port against 100 ohm differential, from its impedance: the port
* voltage over the current through the source's 50 ohm. The bench's DC blocks sit between
* the source and the port, so 2 (v(port_p) - v(port_n)) - 1 would not be S11.
.control
ac lin 41 2.3g 2.5g
let i_port = (v(rf_src_p) - v(rf_blk_p)) / 50
let z_port = (v(port_p) - v(port_n)) / i_port
let s11 = (z_port - 100) / (z_port + 100)
let s11_db_curve = db(s11)
meas ac s11_db max s11_db_curve
meas ac s11_best_db min s11_db_curve

* the curve for the datasheet (make s11)
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata s11.txt s11_db_curve
.endc
.end
