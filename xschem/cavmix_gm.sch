v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductor pair with replica bias} 0 -900 0 0 0.5 0.5 {}
T {R1, R2: 100 ohm differential match, 2 x 50 ohm rppd to ct.
6 um wide (11.7 ohm of contact), 0.89 um long (38.5 ohm of body).} -400 -820 0 0 0.22 0.22 {}
T {M1, M2: 64 um x 0.13 um, 32 fingers of 2 um.
2.0 mA each gives gm = 17 mS at Vgs = 0.66 V (tt),
where the third derivative of Id crosses zero.
Sources on vss, no degeneration.} 0 -820 0 0 0.22 0.22 {}
T {Replica stack, 1:4 at 500 uA. MR1 is M1 cut to 8 fingers of
2.1 um, 5 % wider than a quarter: the pair runs about 5 % above its
replica while the LO switches. MR2 is one conducting quad
pair (2 x 64 um) cut to 16 fingers of 2 um. The diode is taken
from the top drain, so MR1's drain sits where the pair's drains sit.
Twice the first cut's area, for matching.} 600 -820 0 0 0.22 0.22 {}
T {R3, about 200 ohm: keeps the bias block's mirror drain and its wire
off the RF centre tap. In series with a current source, so it adds
no pole to the replica loop and costs 50 mV of mirror headroom.} 900 -720 0 0 0.22 0.22 {}
T {C1: ct decoupling, 48 x 48 um cap_cmim, about 3.5 pF.
Sets the replica loop's only pole, about 0.3 GHz.} 600 -200 0 0 0.22 0.22 {}
T {MD1 to MD4: one finger at each end of the two pair rows,
shorted to vss, so that every end unit sees a neighbour.} 1100 -200 0 0 0.22 0.22 {}
C {devices/iopin.sym} -600 -560 0 0 {name=p1 lab=rf_p}
C {devices/iopin.sym} -600 -520 0 0 {name=p2 lab=rf_n}
C {devices/iopin.sym} -600 -480 0 0 {name=p3 lab=cs_p}
C {devices/iopin.sym} -600 -440 0 0 {name=p4 lab=cs_n}
C {devices/iopin.sym} -600 -400 0 0 {name=p5 lab=ct}
C {devices/iopin.sym} -600 -360 0 0 {name=p6 lab=ib_rep}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=vgq}
C {devices/iopin.sym} -600 -280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=R1 w=6e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -300 -630 0 0 {name=l1 lab=rf_p}
C {devices/lab_pin.sym} -300 -570 0 0 {name=l2 lab=ct}
C {sg13g2_pr/rppd.sym} -200 -600 0 0 {name=R2 w=6e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 -630 0 1 {name=l3 lab=rf_n}
C {devices/lab_pin.sym} -200 -570 0 1 {name=l4 lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -600 0 0 {name=M1 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l5 lab=cs_p}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l6 lab=rf_p}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -600 0 0 {name=M2 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l9 lab=cs_n}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l10 lab=rf_n}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 300 -600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -560 0 0 {name=MR2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l13 lab=ct}
C {devices/lab_pin.sym} 660 -560 0 0 {name=l14 lab=vgq}
C {devices/lab_pin.sym} 700 -530 0 1 {name=l15 lab=rep_mid}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=MR1 l=0.13u w=16.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l17 lab=rep_mid}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l18 lab=ct}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -620 0 0 {name=R3 w=2e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -650 0 1 {name=l21 lab=ib_rep}
C {devices/lab_pin.sym} 900 -590 0 1 {name=l22 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 680 -260 0 0 {name=C1 model=cap_cmim w=48e-6 l=48e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -290 0 0 {name=l23 lab=ct}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -400 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l40 lab=vss}
