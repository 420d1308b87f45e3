v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: degenerated pair-current leg, mirrors and replica legs from ibias} 0 -900 0 0 0.5 0.5 {}
T {NMOS mirror MN0 and MN1, 1 um x 2 um fingers at 8.3 uA each, narrow
for a large VGS - VDSAT. Cascodes MC0 to MC2 are 8 um x 0.5 um fingers,
wide for a low VDSAT; MC2 has twice MC1's fingers because MN2's
source sits 0.15 V up. R1 (about 0.3 kohm) splits what is left:
at ff and 85 C MC0's VDS is its VGS less R1's drop, and 3 um of R1
left MC0 36 mV in triode there (runs/crossings.md).} -400 -820 0 0 0.22 0.22 {}
T {MN1: 6 fingers, 50 uA into the fixed PMOS diode MPF (pfix).
MN2: 24 fingers at a quarter of MN0's density, source on
RH (rhigh 1 x 1.05 um) and RW (rppd 1 x 5.5 um), about 3.2 kohm.
Its current is VGS(MN0) - VGS(MN2) over RH + RW, 47 uA at tt,
0.80 of that cold with wcs resistors and 1.30 hot with bcs:
the difference falls with the mobility and rhigh falls
2300 ppm/K, so the pair's gm and the gain spread less over the
corners than at a fixed current. A third of the source
resistance as rhigh doubled the tracking that rppd alone gave.
48 fingers tracked a little harder but put MN2's source 0.2 V up
and left it 8 mV of VDS at slow_hot.} -400 -400 0 0 0.22 0.22 {}
T {PMOS mirror, 8 um x 1 um fingers at 3.1 uA each, wide for a
low VDSAT, since the vgq leg has 0.15 V at 1.08 V.
MP0, 16 fingers: the diode for MN2's tracking current (pref).
MP1, 130 fingers: about 380 uA at tt into ib_rep, and MP1B the
same into ct for the second replica (MRB1, MRB2), so the pair
runs about 1.6 mA a side at tt, 1.2 mA cold, 2.0 mA at slow_hot.
MP2 and MP3, 16 fingers: the LO tail and IF sink units, which
track too, so the limited LO falls at cold and rises hot.
MPF, 16 fingers: the diode for MN1's fixed 50 uA (pfix).
MP5, 48 fingers on pfix: 150 uA into the vgq leg. At 37.5 uA ct
overshot by 26 mV at power-up while vgq was still rising, and
at 75 uA vgq still settled with 30 ns after the LO started and
moved the two-tone IM3 inside the record (doc/failures.md).
vgq stays on the fixed mirror: tracked, the leg ran 100 uA at
slow_hot and MP5 left saturation, which cost the quad its margin.
MPX, 10 fingers on pfix: 31 uA into vbp, see MPR.} 400 -820 0 0 0.22 0.22 {}
T {MPR: 1:5.7 replica of a 1248 um bleeder. It carries what
MB1 and MB2 sink from vbp less MPX's fixed 31 uA. MB1 (gate ct)
and MB2 (gate vgq) copy the transconductor's replica stack at 1:2,
so the bleeders carry 0.705 of the pair current less 0.17 mA and
RL the rest: a fixed share alone left RL 0.24 V cold (bleeders
short of VDS) and 0.35 V at slow_hot (quad short of VDS); the
split holds the RL drop at 0.26 to 0.32 V. The copy is half the
replica's size for matching. R2 (about 0.7 kohm) drops about
0.15 V between drain and gate, so MPR's VDS is near the bleeders'
own and MPR stays saturated at ff and 85 C.
At 1:11.3 vbp recovered from the LO's start with 14 ns and
moved the IM3 inside the two-tone record; twice the current
halves that.} 400 -400 0 0 0.22 0.22 {}
T {MLO: the LO tail's unit, 47 uA at tt in three 4 um fingers, a
third of the first cut's density, for a lower tail VDSAT.
MIF: 1:10 of each IF sink. Both follow MN2's tracking current.} 800 -400 0 0 0.22 0.22 {}
T {MQR: a 64 um quad device cut to 1:5, at 150 uA.
MGB, two 0.75 um fingers, is a narrow M1 in triode with its gate at vgq.
It puts gqx, where the pair's drains should sit,
at the pair VDSAT plus about 40 mV, low enough that MP5
stays saturated at 1.08 V (4 mV at slow_hot, the
least of the bias legs) while the LO tail keeps 66 mV.} 1600 -400 0 0 0.22 0.22 {}
T {C1: vbp decoupling, 30 x 30 um cap_cmim, about 1.4 pF.
vgq has none: the LO buffer's bias resistors already hang
about 5.8 pF on it, and less there settles it sooner.
Keeps LO common mode off the bias lines.} 400 0 0 0 0.22 0.22 {}
C {devices/iopin.sym} -700 -560 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -520 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -480 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -700 -440 0 0 {name=p4 lab=ib_rep}
C {devices/iopin.sym} -700 -400 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -700 -360 0 0 {name=p6 lab=vgq}
C {devices/iopin.sym} -700 -280 0 0 {name=p8 lab=vbn_lo}
C {devices/iopin.sym} -700 -240 0 0 {name=p9 lab=vbn_if}
C {devices/iopin.sym} -700 -200 0 0 {name=p10 lab=ct}
C {sg13g2_pr/rppd.sym} -400 -600 0 0 {name=R1 w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -630 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -400 -570 0 0 {name=l2 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -600 0 0 {name=MC0 l=0.5u w=384u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 -630 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} -270 -600 0 0 {name=l4 lab=ibias}
C {devices/lab_pin.sym} -230 -570 0 1 {name=l5 lab=ncas0}
C {devices/lab_pin.sym} -230 -600 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -480 0 0 {name=MN0 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -230 -510 0 1 {name=l7 lab=ncas0}
C {devices/lab_pin.sym} -270 -480 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} -230 -450 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} -230 -480 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -600 0 0 {name=MC1 l=0.5u w=192u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -30 -630 0 1 {name=l11 lab=pfix}
C {devices/lab_pin.sym} -70 -600 0 0 {name=l12 lab=ibias}
C {devices/lab_pin.sym} -30 -570 0 1 {name=l13 lab=ncas1}
C {devices/lab_pin.sym} -30 -600 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 -480 0 0 {name=MN1 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -30 -510 0 1 {name=l15 lab=ncas1}
C {devices/lab_pin.sym} -70 -480 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} -30 -450 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} -30 -480 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -600 0 0 {name=MC2 l=0.5u w=384u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -630 0 1 {name=l19 lab=pref}
C {devices/lab_pin.sym} 130 -600 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 170 -570 0 1 {name=l21 lab=ncas2}
C {devices/lab_pin.sym} 170 -600 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -480 0 0 {name=MN2 l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -510 0 1 {name=l23 lab=ncas2}
C {devices/lab_pin.sym} 130 -480 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 170 -450 0 1 {name=l25 lab=wsrc}
C {devices/lab_pin.sym} 170 -480 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -600 0 0 {name=MP0 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 430 -600 0 0 {name=l28 lab=pref}
C {devices/lab_pin.sym} 470 -570 0 1 {name=l29 lab=pref}
C {devices/lab_pin.sym} 470 -600 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -600 0 0 {name=MP1 l=1u w=1040u ng=130 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -630 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 630 -600 0 0 {name=l32 lab=pref}
C {devices/lab_pin.sym} 670 -570 0 1 {name=l33 lab=ib_rep}
C {devices/lab_pin.sym} 670 -600 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -600 0 0 {name=MP2 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -630 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 830 -600 0 0 {name=l36 lab=pref}
C {devices/lab_pin.sym} 870 -570 0 1 {name=l37 lab=vbn_lo}
C {devices/lab_pin.sym} 870 -600 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -600 0 0 {name=MP3 l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l40 lab=pref}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l41 lab=vbn_if}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -600 0 0 {name=MP5 l=1u w=384u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -630 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1430 -600 0 0 {name=l48 lab=pfix}
C {devices/lab_pin.sym} 1470 -570 0 1 {name=l49 lab=vgq}
C {devices/lab_pin.sym} 1470 -600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -260 0 0 {name=MPR l=0.5u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -290 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l53 lab=bpdrain}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 -260 0 0 {name=R2 w=2e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -290 0 0 {name=l55 lab=bpdrain}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l56 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -260 0 0 {name=MLO l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -290 0 1 {name=l57 lab=vbn_lo}
C {devices/lab_pin.sym} 830 -260 0 0 {name=l58 lab=vbn_lo}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 870 -260 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -260 0 0 {name=MIF l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -290 0 1 {name=l61 lab=vbn_if}
C {devices/lab_pin.sym} 1030 -260 0 0 {name=l62 lab=vbn_if}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1070 -260 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -260 0 0 {name=MQR l=0.13u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -290 0 1 {name=l73 lab=vgq}
C {devices/lab_pin.sym} 1630 -260 0 0 {name=l74 lab=vgq}
C {devices/lab_pin.sym} 1670 -230 0 1 {name=l75 lab=gqx}
C {devices/lab_pin.sym} 1670 -260 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -140 0 0 {name=MGB l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 -170 0 1 {name=l77 lab=gqx}
C {devices/lab_pin.sym} 1630 -140 0 0 {name=l78 lab=vgq}
C {devices/lab_pin.sym} 1670 -110 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1670 -140 0 1 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 120 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 90 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 450 150 0 0 {name=l82 lab=vbp}
C {sg13g2_pr/rhigh.sym} 300 -400 0 0 {name=RH w=1e-6 l=1.05e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l85 lab=wsrc}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l86 lab=wmid}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RW w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l87 lab=wmid}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -600 0 0 {name=MPF l=1u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -630 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1230 -600 0 0 {name=l90 lab=pfix}
C {devices/lab_pin.sym} 1270 -570 0 1 {name=l91 lab=pfix}
C {devices/lab_pin.sym} 1270 -600 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -600 0 0 {name=MPX l=1u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -630 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1830 -600 0 0 {name=l94 lab=pfix}
C {devices/lab_pin.sym} 1870 -570 0 1 {name=l95 lab=vbp}
C {devices/lab_pin.sym} 1870 -600 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -80 0 0 {name=MB2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -110 0 1 {name=l97 lab=vbp}
C {devices/lab_pin.sym} 430 -80 0 0 {name=l98 lab=vgq}
C {devices/lab_pin.sym} 470 -50 0 1 {name=l99 lab=bmid}
C {devices/lab_pin.sym} 470 -80 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 40 0 0 {name=MB1 l=0.13u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 10 0 1 {name=l101 lab=bmid}
C {devices/lab_pin.sym} 430 40 0 0 {name=l102 lab=ct}
C {devices/lab_pin.sym} 470 70 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 470 40 0 1 {name=l104 lab=vss}
T {MRB1, MRB2: a second copy of the transconductor's replica stack
(MR1, MR2 in cavmix_gm), diode on ct, fed by MP1B. Two stacks halve
ct's impedance. ct carries the bench's RF DC blocks at low frequency,
and with one stack it relaxed with 17 ns after the LO started and
moved the IM3 inside the two-tone record at fast_cold (0.38 dB over
the record starts; 0.13 dB with two).} 1100 0 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -600 0 0 {name=MP1B l=1u w=1040u ng=130 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2070 -630 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2030 -600 0 0 {name=l106 lab=pref}
C {devices/lab_pin.sym} 2070 -570 0 1 {name=l107 lab=ct}
C {devices/lab_pin.sym} 2070 -600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MRB2 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l109 lab=ct}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l110 lab=vgq}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l111 lab=rmidb}
C {devices/lab_pin.sym} 1120 160 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=MRB1 l=0.13u w=16.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l113 lab=rmidb}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l114 lab=ct}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l116 lab=vss}
