cavmix numerical floor: the two-tone plan and options on a linear network of kit resistors and capacitors
* The port sees the two RF tones and the IF nodes see 40 and 60 MHz tones at the
* mixer's levels, through rppd and cap_cmim only, so every IM3 that the extractor
* reads here is the simulator's and the extractor's own floor.
.param rf_amp=25.15m

vrf_p src_p 0 sin(0 {rf_amp} 2.44g 0 0 0)
vrf2_p src2_p src_p sin(0 {rf_amp} 2.46g 0 0 0)
vrf_n src_n 0 sin(0 {-rf_amp} 2.44g 0 0 0)
vrf2_n src2_n src_n sin(0 {-rf_amp} 2.46g 0 0 0)
xr_p src2_p port_p vss rppd w=6e-6 l=0.89e-6 b=0
xr_n src2_n port_n vss rppd w=6e-6 l=0.89e-6 b=0
xrt_p port_p mid vss rppd w=6e-6 l=0.89e-6 b=0
xrt_n port_n mid vss rppd w=6e-6 l=0.89e-6 b=0
xct mid vss cap_cmim w=20e-6 l=20e-6
vss vss 0 0

vif_p if_src_p if_mid_p sin(0.9 40m 40e6 0 0 0)
vif2_p if_mid_p 0 sin(0 35m 60e6 0 0 0)
vif_n if_src_n if_mid_n sin(0.9 -40m 40e6 0 0 0)
vif2_n if_mid_n 0 sin(0 -35m 60e6 0 0 0)
xrif_p if_src_p if_p vss rppd w=4e-6 l=7.4e-6 b=0
xrif_n if_src_n if_n vss rppd w=4e-6 l=7.4e-6 b=0
xcif if_p if_n cap_cmim w=16e-6 l=16e-6
xcp_p if_p vss cap_cmim w=30e-6 l=30e-6
xcp_n if_n vss cap_cmim w=30e-6 l=30e-6

.save v(port_p) v(port_n) v(if_p) v(if_n)
.tran 1p 130n 0 1p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata floor.txt v(port_p) v(port_n) v(if_p) v(if_n)
.endc
.end
