v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer load: rppd RL with PMOS bleeders} 0 -800 0 0 0.5 0.5 {}
T {R1, R2: RL = 450 ohm a side, 4 um wide (17.5 ohm of contact),
6.6 um long. Carries the 0.7 mA that the bleeders leave,
so the drop is 0.28 to 0.36 V over the corners.} -300 -720 0 0 0.22 0.22 {}
T {M1, M2, bleeders: 1248 um x 0.5 um, 312 fingers of 4 um, 1.3 mA each.
Three times the width that the current needs, so VDSAT stays near
0.17 V and the bleeders keep out of triode at the IF peak at slow_hot.
Width was the largest IIP3 lever (runs/iip3_attempts.md).
L = 0.5 um keeps their output resistance well above RL.
Gate from the 1:11 replica leg in the bias block.} 300 -720 0 0 0.22 0.22 {}
T {C1, IF filter: 16 x 16 um cap_cmim across the outputs, about 0.4 pF.
C2, C3: 24.5 x 24.5 um cap_cmim, about 0.9 pF from each output to vdd.
Together the differential pole is near 250 MHz, 0.5 dB down at 80 MHz,
and the LO and RF residues at the output are 20 dB lower.} 300 -260 0 0 0.22 0.22 {}
C {devices/iopin.sym} -500 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -520 0 0 {name=p2 lab=out_p}
C {devices/iopin.sym} -500 -480 0 0 {name=p3 lab=out_n}
C {devices/iopin.sym} -500 -440 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -500 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -500 0 0 {name=R1 w=4e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -200 -470 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} -80 -500 0 0 {name=R2 w=4e-6 l=6.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -80 -470 0 1 {name=l4 lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M1 l=0.5u w=1248u ng=312 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l7 lab=out_p}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M2 l=0.5u w=1248u ng=312 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l11 lab=out_n}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 -320 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -350 0 0 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l14 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 560 -320 0 0 {name=C2 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l15 lab=out_p}
C {devices/lab_pin.sym} 560 -290 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 680 -320 0 0 {name=C3 model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -350 0 1 {name=l17 lab=out_n}
C {devices/lab_pin.sym} 680 -290 0 1 {name=l18 lab=vdd}
T {MD1 to MD8: two fingers at each end of the four bleeder rows,
every terminal on vdd, so that every end unit sees a neighbour.} 900 -640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MD1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -500 0 0 {name=MD2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -530 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1080 -500 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -500 0 0 {name=MD3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -530 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1200 -500 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1240 -470 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1240 -500 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -500 0 0 {name=MD4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1400 -470 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1400 -500 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -500 0 0 {name=MD5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -530 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1560 -500 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MD6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -500 0 0 {name=MD7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 -530 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1840 -500 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1880 -470 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -500 0 0 {name=MD8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 -530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2000 -500 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2040 -470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2040 -500 0 1 {name=l50 lab=vdd}
