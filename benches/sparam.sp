cavmix input match bench: differential S11 from 2.3 to 2.5 GHz, LO held at balanced crossover
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0 rf_ac=0.5 supply_start=1

* With 0.5 V a side of EMF into 100 ohm differential, S11 = 2 (v(port_p) - v(port_n)) - 1.
.control
ac lin 41 2.3g 2.5g
let s11 = 2 * (v(port_p) - v(port_n)) - 1
let s11_db_curve = db(s11)
meas ac s11_db max s11_db_curve
meas ac s11_best_db min s11_db_curve
.endc
.end
