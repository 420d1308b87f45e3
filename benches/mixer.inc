* cavmix bench fixture: supply, reference current, RF and LO sources, IF load
* Each tone source is the EMF of one side; -25 dBm available is 25.15 mV peak a side
* and 0 dBm is 0.4472 V. The DC blocks belong to the bench.
* signoff sets vdd for each corner, and each deck sets rf_amp, rf_low,
* rf_high_amp, rf_high, lo_amp, rf_ac (the small-signal EMF a side) and
* supply_start (1 for a steady supply, 0 for a 10 ns ramp from zero).
* dc_block is the bench's DC block on every RF and LO line; make slow_start raises it.
.param dc_block=20p
* rf_sign turns both RF tones over at -1; the IIP2 deck reruns each sample with it
.param rf_sign=1
* iref is the reference current into ibias; make maps steps it
.param iref=100u

* supply and reference current
vdd vdd 0 pwl(0 {vdd * supply_start} 10n {vdd})
vss vss 0 0
ibias vdd ibias pwl(0 {iref * supply_start} 10n {iref})

* RF: two tones a side, 50 ohm, DC block
vrf_p rf_src_p rf_mid_p dc 0 ac {rf_ac} sin(0 {rf_sign * rf_amp} {rf_low} 0 0 0)
vrf2_p rf_mid_p 0 sin(0 {rf_sign * rf_high_amp} {rf_high} 0 0 0)
vrf_n rf_src_n rf_mid_n dc 0 ac {rf_ac} 180 sin(0 {-rf_sign * rf_amp} {rf_low} 0 0 0)
vrf2_n rf_mid_n 0 sin(0 {-rf_sign * rf_high_amp} {rf_high} 0 0 0)
rrf_p rf_src_p rf_blk_p 50
rrf_n rf_src_n rf_blk_n 50
crf_p rf_blk_p port_p {dc_block}
crf_n rf_blk_n port_n {dc_block}

* LO: 50 ohm a side, DC block
vlo_p lo_src_p 0 sin(0 {lo_amp} 2.4g 0 0 0)
vlo_n lo_src_n 0 sin(0 {-lo_amp} 2.4g 0 0 0)
rlo_p lo_src_p lo_blk_p 50
rlo_n lo_src_n lo_blk_n 50
clo_p lo_blk_p lo_p {dc_block}
clo_n lo_blk_n lo_n {dc_block}

xdut vdd vss ibias port_p port_n lo_p lo_n if_p if_n cavmix

* IF load: 10 kohm differential, 2 pF a side
rif if_p if_n 10k
cif_p if_p 0 2p
cif_n if_n 0 2p
