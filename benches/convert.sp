cavmix convert bench: one tone at 2.440 GHz, LO 0 dBm at 2.400 GHz
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

.save v(port_p) v(port_n) v(if_p) v(if_n) v(vdd) i(vdd)
.tran 1p 40n 0 1p

.control
run

* record from 15 ns, after the LO and ct have settled; the pair's current is the headroom
* bench's, which finds the pair by its nets and so also reads an extracted transconductor
meas tran supply_a avg i(vdd) from=15n to=40n
meas tran supply_v avg v(vdd) from=15n to=40n
let power_mw = -supply_a * supply_v * 1e3
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata convert.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
