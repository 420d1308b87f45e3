cavmix headroom bench: the convert stimulus, with the margin of each device in the stack
.include spice/cavmix.spice
.include benches/mixer.inc
.param rf_amp=25.15m rf_low=2.44g rf_high_amp=0 rf_high=2.46g lo_amp=0.4472 rf_ac=0 supply_start=1

* margins are vds - vdss of each device, read over the record from 15 ns
.save v(vdd) v(xdut.out_p) v(xdut.out_n) v(xdut.cs_p) v(xdut.cs_n)
+ @n.xdut.xgm.xm1.nsg13_lv_nmos[ids] @n.xdut.xgm.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xgm.xm1.nsg13_lv_nmos[vds] @n.xdut.xgm.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xgm.xm2.nsg13_lv_nmos[vds] @n.xdut.xgm.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xquad.xm1.nsg13_lv_nmos[vds] @n.xdut.xquad.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xquad.xm2.nsg13_lv_nmos[vds] @n.xdut.xquad.xm2.nsg13_lv_nmos[vdss]
+ @n.xdut.xquad.xm3.nsg13_lv_nmos[vds] @n.xdut.xquad.xm3.nsg13_lv_nmos[vdss]
+ @n.xdut.xquad.xm4.nsg13_lv_nmos[vds] @n.xdut.xquad.xm4.nsg13_lv_nmos[vdss]
+ @n.xdut.xload.xm1.nsg13_lv_pmos[vds] @n.xdut.xload.xm1.nsg13_lv_pmos[vdss]
+ @n.xdut.xload.xm2.nsg13_lv_pmos[vds] @n.xdut.xload.xm2.nsg13_lv_pmos[vdss]
+ @n.xdut.xload.xm1.nsg13_lv_pmos[ids] @n.xdut.xload.xm2.nsg13_lv_pmos[ids]
+ @n.xdut.xifbuf.xm3.nsg13_lv_nmos[vds] @n.xdut.xifbuf.xm3.nsg13_lv_nmos[vdss]
+ @n.xdut.xifbuf.xm4.nsg13_lv_nmos[vds] @n.xdut.xifbuf.xm4.nsg13_lv_nmos[vdss]
+ @n.xdut.xlobuf.xm3.nsg13_lv_nmos[vds] @n.xdut.xlobuf.xm3.nsg13_lv_nmos[vdss]
.tran 1p 40n 0 1p

.control
run

* transconductor pair: saturated at every instant, current while the LO runs
let cs_p_margin = @n.xdut.xgm.xm1.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm1.nsg13_lv_nmos[vdss]
let cs_n_margin = @n.xdut.xgm.xm2.nsg13_lv_nmos[vds] - @n.xdut.xgm.xm2.nsg13_lv_nmos[vdss]
meas tran cs_p_min min cs_p_margin from=15n to=40n
meas tran cs_n_min min cs_n_margin from=15n to=40n
meas tran pair_p_a avg @n.xdut.xgm.xm1.nsg13_lv_nmos[ids] from=15n to=40n
meas tran pair_n_a avg @n.xdut.xgm.xm2.nsg13_lv_nmos[ids] from=15n to=40n
meas tran cs_avg avg v(xdut.cs_p) from=15n to=40n

* quad: each switch over the whole LO period
let quad_1 = @n.xdut.xquad.xm1.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm1.nsg13_lv_nmos[vdss]
let quad_2 = @n.xdut.xquad.xm2.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm2.nsg13_lv_nmos[vdss]
let quad_3 = @n.xdut.xquad.xm3.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm3.nsg13_lv_nmos[vdss]
let quad_4 = @n.xdut.xquad.xm4.nsg13_lv_nmos[vds] - @n.xdut.xquad.xm4.nsg13_lv_nmos[vdss]
meas tran quad_1_min min quad_1 from=15n to=40n
meas tran quad_2_min min quad_2 from=15n to=40n
meas tran quad_3_min min quad_3 from=15n to=40n
meas tran quad_4_min min quad_4 from=15n to=40n

* load: RL drop and bleeder margin at the IF peak
let drop_p = v(vdd) - v(xdut.out_p)
let drop_n = v(vdd) - v(xdut.out_n)
meas tran rl_drop_p avg drop_p from=15n to=40n
meas tran rl_drop_n avg drop_n from=15n to=40n
let bleed_p = @n.xdut.xload.xm1.nsg13_lv_pmos[vds] - @n.xdut.xload.xm1.nsg13_lv_pmos[vdss]
let bleed_n = @n.xdut.xload.xm2.nsg13_lv_pmos[vds] - @n.xdut.xload.xm2.nsg13_lv_pmos[vdss]
meas tran bleed_p_min min bleed_p from=15n to=40n
meas tran bleed_n_min min bleed_n from=15n to=40n
meas tran bleed_p_a avg @n.xdut.xload.xm1.nsg13_lv_pmos[ids] from=15n to=40n

* IF sinks at the IF trough, LO buffer tail at the LO crossing
let sink_p = @n.xdut.xifbuf.xm3.nsg13_lv_nmos[vds] - @n.xdut.xifbuf.xm3.nsg13_lv_nmos[vdss]
let sink_n = @n.xdut.xifbuf.xm4.nsg13_lv_nmos[vds] - @n.xdut.xifbuf.xm4.nsg13_lv_nmos[vdss]
let tail = @n.xdut.xlobuf.xm3.nsg13_lv_nmos[vds] - @n.xdut.xlobuf.xm3.nsg13_lv_nmos[vdss]
meas tran sink_p_min min sink_p from=15n to=40n
meas tran sink_n_min min sink_n from=15n to=40n
meas tran tail_min min tail from=15n to=40n

let cs_margin_v = min(cs_p_min, cs_n_min)
let pair_ma = 0.5e3 * (pair_p_a + pair_n_a)
let pair_error_pct = 100 * (pair_ma / 2.0 - 1)
let quad_margin_v = min(min(quad_1_min, quad_2_min), min(quad_3_min, quad_4_min))
let rl_drop_v = max(rl_drop_p, rl_drop_n)
let bleeder_margin_v = min(bleed_p_min, bleed_n_min)
let bleeder_ma = bleed_p_a * 1e3
let sink_margin_v = min(sink_p_min, sink_n_min)
let lo_tail_margin_v = tail_min
echo "cs_margin_v = $&cs_margin_v"
echo "cs_v = $&cs_avg"
echo "pair_ma = $&pair_ma"
echo "pair_error_pct = $&pair_error_pct"
echo "quad_margin_v = $&quad_margin_v"
echo "rl_drop_v = $&rl_drop_v"
echo "bleeder_margin_v = $&bleeder_margin_v"
echo "bleeder_ma = $&bleeder_ma"
echo "sink_margin_v = $&sink_margin_v"
echo "lo_tail_margin_v = $&lo_tail_margin_v"
.endc
.end
