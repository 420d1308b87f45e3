v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO buffer: limiting NMOS pair with coupled outputs} 0 -900 0 0 0.5 0.5 {}
T {R1, R2: 100 ohm differential match, 2 x 50 ohm rppd to vss,
the same 6 x 0.89 um bar as the RF port. The input is AC coupled,
so no DC flows into the source or its DC blocks.} -400 -820 0 0 0.22 0.22 {}
T {C3, C4: 36 x 36 um cap_cmim, 1.9 pF, bottom plate on the port side;
33 ohm at 2.4 GHz against about 0.2 pF of gate, so 0.9 of the port
swing reaches M1 and M2. R3, R4: rhigh 0.5 x 1.6 um, 5 kohm from vgq,
no DC current; with C3 and C4 the gates settle in about 10 ns.
At 22 kohm they took 40 ns and the gain settled inside the
two-tone record.
Biasing the port common mode from vgq through 45 kohm charged the
source's DC blocks too and took microseconds to settle.
vgq is a quad device's VGS plus a VDSAT and margin, and M1 and M2
run at the quad's current density, so the tail keeps its margin
at slow_hot (66 mV) and no LO buffer node passes 1.28 V at fast_cold.} -400 -200 0 0 0.22 0.22 {}
T {M1, M2: 96 um x 0.13 um, 48 fingers of 2 um, 1.5 mA each at tt,
about half the on quad's current density, so that gates at vgq
leave the tail its margin.
The 0.45 V peak differential at the port steers the tail almost
fully. M2's drain feeds lo_qp, so lo_qp is in phase with lo_p.} 0 -820 0 0 0.22 0.22 {}
T {M3: 192 fingers of 4 um x 0.5 um, 64 copies of the three-finger
vbn_lo diode. 3.2 mA at tt, for the LO drive that the drawn quad's
wiring costs (about 40 fF more on each LO net than estimated).
The tail tracks the pair's bias and carries 4.4 mA at slow_hot;
17 uA a finger at tt keeps its VDSAT low enough for the tail
margin there (38 mV at 25 uA a finger).} 0 -200 0 0 0.22 0.22 {}
T {R5, R6 = 270 ohm: 4 um wide, 3.9 um long. With the drawn core
the LO at the quad fell from 468 to 410 mV at slow_hot; these loads
and M3 brought it back to 486 mV and the slow_hot gain to 6.4 dB
(runs/extraction.md); with the tail tracking the pair's bias it is
528 mV there now. The drain pole stays above 2.6 GHz.} 500 -820 0 0 0.22 0.22 {}
T {C1, C2: 26 x 26 um cap_cmim, 1.0 pF, bottom plate on the drain.
About 0.9 of the drain swing reaches the quad gates and wire.} 500 -200 0 0 0.22 0.22 {}
T {R7, R8: rhigh 0.5 x 1.6 um, 5 kohm from vgq.
With C1 and C2 the corner is near 30 MHz and the quad gates'
mean settles in about 5 ns; they cost 1 to 2 % of LO.} 900 -820 0 0 0.22 0.22 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -520 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -480 0 0 {name=p3 lab=lo_p}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=lo_n}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=lo_qp}
C {devices/iopin.sym} -600 -360 0 0 {name=p6 lab=lo_qn}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=vgq}
C {devices/iopin.sym} -600 -280 0 0 {name=p8 lab=vbn_lo}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=R1 w=6e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -630 0 0 {name=l1 lab=lo_p}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -600 0 0 {name=R2 w=6e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -630 0 1 {name=l3 lab=lo_n}
C {devices/lab_pin.sym} -200 -570 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rhigh.sym} -300 -400 0 0 {name=R3 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l5 lab=vgq}
C {devices/lab_pin.sym} -300 -370 0 0 {name=l6 lab=gin_p}
C {sg13g2_pr/cap_cmim.sym} -150 -300 0 0 {name=C3 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 -330 0 1 {name=l9 lab=gin_p}
C {devices/lab_pin.sym} -150 -270 0 1 {name=l10 lab=lo_p}
C {sg13g2_pr/cap_cmim.sym} -50 -300 0 0 {name=C4 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -50 -330 0 1 {name=l35 lab=gin_n}
C {devices/lab_pin.sym} -50 -270 0 1 {name=l36 lab=lo_n}
C {sg13g2_pr/rhigh.sym} -200 -400 0 0 {name=R4 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -430 0 1 {name=l37 lab=vgq}
C {devices/lab_pin.sym} -200 -370 0 1 {name=l38 lab=gin_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -500 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l11 lab=drain_n}
C {devices/lab_pin.sym} 60 -500 0 0 {name=l12 lab=gin_p}
C {devices/lab_pin.sym} 100 -470 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -500 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l15 lab=drain_p}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l16 lab=gin_n}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -320 0 0 {name=M3 l=0.5u w=768u ng=192 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 160 -320 0 0 {name=l20 lab=vbn_lo}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 200 -320 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -600 0 0 {name=R5 w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -630 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 500 -570 0 0 {name=l24 lab=drain_n}
C {sg13g2_pr/rppd.sym} 620 -600 0 0 {name=R6 w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l26 lab=drain_p}
C {sg13g2_pr/cap_cmim.sym} 500 -380 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -410 0 0 {name=l27 lab=lo_qp}
C {devices/lab_pin.sym} 500 -350 0 0 {name=l28 lab=drain_p}
C {sg13g2_pr/cap_cmim.sym} 620 -380 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l29 lab=lo_qn}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l30 lab=drain_n}
C {sg13g2_pr/rhigh.sym} 900 -600 0 0 {name=R7 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -630 0 0 {name=l31 lab=vgq}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l32 lab=lo_qp}
C {sg13g2_pr/rhigh.sym} 1020 -600 0 0 {name=R8 w=0.5e-6 l=1.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l33 lab=vgq}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l34 lab=lo_qn}
