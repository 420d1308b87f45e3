v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF buffer: coupled NMOS source followers} 0 -900 0 0 0.5 0.5 {}
T {C1, C2: 45 x 45 um cap_cmim, about 3.0 pF. PLUS (top plate) on the
follower gate, so the bottom plate's substrate capacitance loads
the mixer output instead of the gate.} -400 -820 0 0 0.22 0.22 {}
T {R1, R2: rhigh 0.5 x 17 um, about 50 kohm to vifb.
With C1 the coupling corner is near 1 MHz.} -400 -460 0 0 0.22 0.22 {}
T {M1, M2: 80 um x 0.13 um, 40 fingers of 2 um, 0.5 mA each.
Low current density keeps Vgs near 0.55 V, so vifb stays
under 0.9 V at slow_cold. Gain 0.81 into the bench load,
limited by the body effect.} 100 -820 0 0 0.22 0.22 {}
T {M3, M4: 400 um x 1 um, 100 fingers of 4 um, 0.5 mA each.
1:10 copies of the vbn_if diode in the bias block.
Wide for a low VDSAT at the IF trough at fast_cold.
L = 1 um keeps the current within 6 % of 0.5 mA over the corners.} 100 -460 0 0 0.22 0.22 {}
C {devices/iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -480 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} -700 -440 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -700 -400 0 0 {name=p5 lab=if_p}
C {devices/iopin.sym} -700 -360 0 0 {name=p6 lab=if_n}
C {devices/iopin.sym} -700 -320 0 0 {name=p7 lab=vifb}
C {devices/iopin.sym} -700 -280 0 0 {name=p8 lab=vbn_if}
C {sg13g2_pr/cap_cmim.sym} -300 -600 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -630 0 0 {name=l1 lab=gate_p}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} -180 -600 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -630 0 0 {name=l3 lab=gate_n}
C {devices/lab_pin.sym} -180 -570 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/rhigh.sym} -300 -360 0 0 {name=R1 w=0.5e-6 l=17e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -390 0 0 {name=l5 lab=gate_p}
C {devices/lab_pin.sym} -300 -330 0 0 {name=l6 lab=vifb}
C {sg13g2_pr/rhigh.sym} -180 -360 0 0 {name=R2 w=0.5e-6 l=17e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -180 -390 0 0 {name=l7 lab=gate_n}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l8 lab=vifb}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -600 0 0 {name=M1 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l10 lab=gate_p}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l11 lab=if_p}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -600 0 0 {name=M2 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l14 lab=gate_n}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l15 lab=if_n}
C {devices/lab_pin.sym} 400 -600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -320 0 0 {name=M3 l=1u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -350 0 1 {name=l17 lab=if_p}
C {devices/lab_pin.sym} 160 -320 0 0 {name=l18 lab=vbn_if}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 200 -320 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=M4 l=1u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l21 lab=if_n}
C {devices/lab_pin.sym} 360 -320 0 0 {name=l22 lab=vbn_if}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l24 lab=vss}
