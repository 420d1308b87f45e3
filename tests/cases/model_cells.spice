* model test cells: one device of each role, the extracted ones with drain and source swapped
.subckt cavmix_gm rf_p rf_n cs_p cs_n ct ib_rep vgq vss
X1 vss rf_p cs_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=32
X4 cs_n rf_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=32
X31 ct rf_p vss rppd l=0.89u w=6u
Cw13 cs_p rf_p 1.17e-14
.ends cavmix_gm
.subckt cavmix_quad cs_p cs_n lo_qp lo_qn out_p out_n vss
X0 cs_p lo_qp out_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=30 ad=3.8e-13 pd=2.38e-06 as=5.3e-13 ps=3.53e-06 pre_layout=0
X1 out_p lo_qp cs_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=5.3e-13 pd=3.53e-06 as=3.8e-13 ps=2.38e-06 pre_layout=0
.ends cavmix_quad
.subckt cavmix_load vdd out_p out_n vbp vss
X0 out_p vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=312
X19 out_p vdd cap_cmim l=24.5u w=24.5u
.ends cavmix_load
.subckt cavmix_ifbuf vdd vss out_p out_n if_p if_n vbn_if
XM1 vdd out_p if_p vss sg13_lv_nmos w=160u l=0.25u ng=80 m=1
XM3 if_p vbn_if vss vss sg13_lv_nmos w=400u l=1u ng=100 m=1
.ends cavmix_ifbuf
.subckt cavmix_bias vdd vss ibias ib_rep vbp vgq vbn_lo vbn_if ct
XMB2 vbp vgq bmid vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMB1 bmid ct vss vss sg13_lv_nmos w=8.4u l=0.13u ng=4 m=1
XMPX vbp pfix vdd vdd sg13_lv_pmos w=80u l=1u ng=10 m=1
XMPR bpdrain vbp vdd vdd sg13_lv_pmos w=220u l=0.5u ng=44 m=1
XR2 bpdrain vbp vss rppd w=2e-6 l=8e-6 m=1 b=0
XC1 vdd vbp cap_cmim w=30e-6 l=30e-6 m=1
.ends cavmix_bias
.subckt cavmix vdd vss ibias rf_p rf_n lo_p lo_n if_p if_n
xgm    rf_p rf_n cs_p cs_n ct ib_rep vgq vss                 cavmix_gm
xquad  cs_p cs_n lo_qp lo_qn out_p out_n vss                 cavmix_quad
xload  vdd out_p out_n vbp vss                               cavmix_load
xifbuf vdd vss out_p out_n if_p if_n vbn_if                  cavmix_ifbuf
xbias  vdd vss ibias ib_rep vbp vgq vbn_lo vbn_if ct         cavmix_bias
xw_cs_p_top    cs_p  vss cparasitic c=4f
.ends cavmix
