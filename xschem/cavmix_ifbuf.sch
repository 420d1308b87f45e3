v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IF buffer: DC-coupled NMOS source followers} 0 -900 0 0 0.5 0.5 {}
T {M1, M2: 160 um x 0.25 um, 80 fingers of 2 um, 0.47 mA each at tt.
Gates straight on out_p and out_n. The old 3 pF coupling cap
into 50 kohm settled with 150 ns and left a tail in the two-tone
record (doc/failures.md). Wide and at low density for a VGS of
about 0.45 V, so the sinks keep over 0.1 V of margin at the IF
trough at 1.08 V; L = 0.25 um for a higher output resistance.} 100 -820 0 0 0.22 0.22 {}
T {M3, M4: 400 um x 1 um, 100 fingers of 4 um, 0.47 mA each at tt.
1:10 copies of the vbn_if diode in the bias block, whose current
tracks the pair's: 0.36 mA at the cold corners, 0.64 mA at slow_hot.
Wide for a low VDSAT at the IF trough at fast_cold.} 100 -460 0 0 0.22 0.22 {}
C {devices/iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -480 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} -700 -440 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -700 -400 0 0 {name=p5 lab=if_p}
C {devices/iopin.sym} -700 -360 0 0 {name=p6 lab=if_n}
C {devices/iopin.sym} -700 -280 0 0 {name=p8 lab=vbn_if}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -600 0 0 {name=M1 l=0.25u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l10 lab=out_p}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l11 lab=if_p}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -600 0 0 {name=M2 l=0.25u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 360 -600 0 0 {name=l14 lab=out_n}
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
