* cavmix top level: the six leaves and the estimated wire loads

.subckt cavmix vdd vss ibias rf_p rf_n lo_p lo_n if_p if_n
xgm    rf_p rf_n cs_p cs_n ct ib_rep vgq vss                 cavmix_gm
xquad  cs_p cs_n lo_qp lo_qn out_p out_n vss                 cavmix_quad
xload  vdd out_p out_n vbp vss                               cavmix_load
xlobuf vdd vss lo_p lo_n lo_qp lo_qn vgq vbn_lo              cavmix_lobuf
xifbuf vdd vss out_p out_n if_p if_n vbn_if                  cavmix_ifbuf
xbias  vdd vss ibias ib_rep vbp vgq vbn_lo vbn_if ct         cavmix_bias

* Estimated wire loads, as the kit's cparasitic so that they follow the cap corner.
* Each net has one share per block that it enters (named after the block) and one
* for the top routing. The drawn blocks (cavmix_gm, cavmix_quad, cavmix_load) have lost
* their own shares: their extracted netlists carry that capacitance instead. The block
* configurations simulate the other two drawn blocks as schematics without those shares.

* RF inputs
xw_rf_p_top    rf_p  vss cparasitic c=20f
xw_rf_n_top    rf_n  vss cparasitic c=20f

* Common-source nodes: the quad's and the transconductor's shares are extracted
xw_cs_p_top    cs_p  vss cparasitic c=4f
xw_cs_n_top    cs_n  vss cparasitic c=4f

* LO at the quad gates
xw_lo_qp_lobuf lo_qp vss cparasitic c=10f
xw_lo_qn_lobuf lo_qn vss cparasitic c=10f
xw_lo_qp_top   lo_qp vss cparasitic c=30f
xw_lo_qn_top   lo_qn vss cparasitic c=30f
xw_lo_p_top    lo_p  vss cparasitic c=20f
xw_lo_n_top    lo_n  vss cparasitic c=20f

* Mixer outputs
xw_out_p_ifbuf out_p vss cparasitic c=5f
xw_out_n_ifbuf out_n vss cparasitic c=5f
xw_out_p_top   out_p vss cparasitic c=15f
xw_out_n_top   out_n vss cparasitic c=15f

* IF outputs
xw_if_p_ifbuf  if_p  vss cparasitic c=5f
xw_if_n_ifbuf  if_n  vss cparasitic c=5f
xw_if_p_top    if_p  vss cparasitic c=20f
xw_if_n_top    if_n  vss cparasitic c=20f

* Bias nets
xw_ib_rep_top  ib_rep vss cparasitic c=20f
xw_vbp_top     vbp    vss cparasitic c=20f
xw_vgq_top     vgq    vss cparasitic c=30f
xw_vbn_lo_top  vbn_lo vss cparasitic c=20f
xw_vbn_if_top  vbn_if vss cparasitic c=20f
.ends cavmix
