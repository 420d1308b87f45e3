cavmix power-up bench: supply and reference ramp in 10 ns with the LO running, ct read to 300 ns
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=0

.save v(xdut.ct)
.tran 10p 300n 0 10p

* settled level from the last 50 ns, the overshoot above it, and the time after
* which ct stays within 1 % of it
.control
run
meas tran ct_final avg v(xdut.ct) from=250n to=300n
meas tran ct_peak max v(xdut.ct) from=10n to=300n
let ct_error = abs(v(xdut.ct) - ct_final) / ct_final
meas tran ct_reach when ct_error=0.01 cross=last
let ct_final_v = ct_final
let ct_overshoot_mv = 1e3 * (ct_peak - ct_final)
let ct_settle_ns = 1e9 * ct_reach
echo "ct_final_v = $&ct_final_v"
echo "ct_overshoot_mv = $&ct_overshoot_mv"
echo "ct_settle_ns = $&ct_settle_ns"
.endc
.end
