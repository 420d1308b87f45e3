v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad} 0 -720 0 0 0.5 0.5 {}
T {Drawn in common centroid (layout/cavmix_quad.tcl): four rows of eight four-finger units, ABCDDCBA, BDACCADB, CADBBDAC and DCBAABCD, where A to D are M1 to M4.} 0 -670 0 0 0.25 0.25 {}
T {M1 to M4: 64 um x 0.13 um, 32 fingers of 2 um.
The first sizing run's width. Rerun with the drawn core's 0.56 V
LO and 70 fF of extracted cs wiring (runs/sizing.txt), it picks
40 um at 2.3 mA, 0.5 dB over 64 um at 2.0 mA (10.7 against
10.2 dBm); the series leaves out the output network, which sets
the transistors' IIP3, so the quad stays at 64 um, which gave
1 to 2 dB more IIP3 than 24 um in two-tone runs.} 0 -200 0 0 0.22 0.22 {}
T {MD1 to MD8: one finger at each end of the four rows,
shorted to vss, so that every end unit sees a neighbour.} 840 -200 0 0 0.22 0.22 {}
C {devices/iopin.sym} -240 -560 0 0 {name=p1 lab=cs_p}
C {devices/iopin.sym} -240 -520 0 0 {name=p2 lab=cs_n}
C {devices/iopin.sym} -240 -480 0 0 {name=p3 lab=lo_qp}
C {devices/iopin.sym} -240 -440 0 0 {name=p4 lab=lo_qn}
C {devices/iopin.sym} -240 -400 0 0 {name=p5 lab=out_p}
C {devices/iopin.sym} -240 -360 0 0 {name=p6 lab=out_n}
C {devices/iopin.sym} -240 -320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -400 0 0 {name=M1 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 -430 0 1 {name=l1 lab=out_p}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l2 lab=lo_qp}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l3 lab=cs_p}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -400 0 0 {name=M2 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l6 lab=lo_qn}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l7 lab=cs_p}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=M3 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l9 lab=out_n}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l10 lab=lo_qp}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l11 lab=cs_n}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -400 0 0 {name=M4 l=0.13u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 1 {name=l13 lab=out_p}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l14 lab=lo_qn}
C {devices/lab_pin.sym} 700 -370 0 1 {name=l15 lab=cs_n}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -400 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -400 0 0 {name=MD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -400 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -400 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=MD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -400 0 0 {name=MD6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -430 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1860 -400 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1900 -370 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1900 -400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -400 0 0 {name=MD7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -430 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2060 -400 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2100 -370 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2100 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -400 0 0 {name=MD8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2260 -400 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l48 lab=vss}
