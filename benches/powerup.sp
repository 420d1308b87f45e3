cavmix power-up bench: supply and reference ramp in 10 ns with the LO running, to 3 us, against a steady-supply run
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=0 rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=0

.save v(xdut.ct) v(xdut.vgq) v(xdut.vbp) v(xdut.vbn_lo) v(xdut.vbn_if)
.tran 20p 3u 0 20p

* The settled level of each bias net comes from a first run that starts with the supply up,
* averaged over 1 to 1.5 us. The ramped run is then cut into 20 ns windows; a net has settled
* at the end of the last window whose mean lies more than 1 % from its level, so the LO ripple
* on a net does not count as unsettled. A net still outside 1 % in the last window reads 3000 ns.
* Bias settling needs no 1e-4 tolerance, and the looser one halves the run time.
.option reltol=1e-3
.control
alterparam supply_start=1
reset
tran 20p 1.5u 0 20p
meas tran ct_level avg v(xdut.ct) from=1u to=1.5u
set ct_lvl = $&ct_level
meas tran vgq_level avg v(xdut.vgq) from=1u to=1.5u
set vgq_lvl = $&vgq_level
meas tran vbp_level avg v(xdut.vbp) from=1u to=1.5u
set vbp_lvl = $&vbp_level
meas tran vbn_lo_level avg v(xdut.vbn_lo) from=1u to=1.5u
set vbn_lo_lvl = $&vbn_lo_level
meas tran vbn_if_level avg v(xdut.vbn_if) from=1u to=1.5u
set vbn_if_lvl = $&vbn_if_level
alterparam supply_start=0
reset
run
let ct_settle_ns = 0
let vgq_settle_ns = 0
let vbp_settle_ns = 0
let vbn_lo_settle_ns = 0
let vbn_if_settle_ns = 0
let t0 = 0
while t0 < 2.99e-6
  let t1 = t0 + 20e-9
  meas tran ct_window avg v(xdut.ct) from=$&t0 to=$&t1
  if abs(ct_window - $ct_lvl) > 0.01 * $ct_lvl
    let ct_settle_ns = 1e9 * t1
  end
  meas tran vgq_window avg v(xdut.vgq) from=$&t0 to=$&t1
  if abs(vgq_window - $vgq_lvl) > 0.01 * $vgq_lvl
    let vgq_settle_ns = 1e9 * t1
  end
  meas tran vbp_window avg v(xdut.vbp) from=$&t0 to=$&t1
  if abs(vbp_window - $vbp_lvl) > 0.01 * $vbp_lvl
    let vbp_settle_ns = 1e9 * t1
  end
  meas tran vbn_lo_window avg v(xdut.vbn_lo) from=$&t0 to=$&t1
  if abs(vbn_lo_window - $vbn_lo_lvl) > 0.01 * $vbn_lo_lvl
    let vbn_lo_settle_ns = 1e9 * t1
  end
  meas tran vbn_if_window avg v(xdut.vbn_if) from=$&t0 to=$&t1
  if abs(vbn_if_window - $vbn_if_lvl) > 0.01 * $vbn_if_lvl
    let vbn_if_settle_ns = 1e9 * t1
  end
  let t0 = t1
end
meas tran ct_peak max v(xdut.ct) from=10n to=3u
let ct_overshoot_mv = 1e3 * (ct_peak - $ct_lvl)
let bias_settle_ns = max(ct_settle_ns, max(vgq_settle_ns, max(vbp_settle_ns, max(vbn_lo_settle_ns, vbn_if_settle_ns))))
echo "ct_final_v = $ct_lvl"
echo "ct_overshoot_mv = $&ct_overshoot_mv"
echo "ct_settle_ns = $&ct_settle_ns"
echo "vgq_settle_ns = $&vgq_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbn_lo_settle_ns = $&vbn_lo_settle_ns"
echo "vbn_if_settle_ns = $&vbn_if_settle_ns"
echo "bias_settle_ns = $&bias_settle_ns"
.endc
.end
