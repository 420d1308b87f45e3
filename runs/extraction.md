# The drawn core against its estimates

Capacitance from Magic's extraction of the three drawn blocks (`signoff extract
layout/extract.toml CELL`, capacitance only, 2026-12-25), summed over every coupling
capacitor on the net, against the block's share of the estimated wire load that
spice/cavmix.spice carried before the block was drawn. The transistors' own junction and
gate capacitance is in the device models in both cases and is not counted here.

| Net | Block | Estimated share (fF) | Extracted (fF) | Largest parts (fF) |
|---|---|---|---|---|
| rf_p, rf_n | cavmix_gm | 10 | 19.9, 19.4 | 11.7 to cs_p (rf_n: 11.3 to cs_n), 6.4 to vss |
| cs_p, cs_n | cavmix_gm | 6 | 25.6, 24.5 | 11.7 to rf, 11.9 to vss |
| ct | cavmix_gm | 10 | 31.8 | 21.9 to vss, 7.6 to rep_mid |
| cs_p, cs_n | cavmix_quad | 6 | 40.9, 40.9 | 12.4 and 10.8 to the two outputs, 7.9 between cs_p and cs_n, 6.3 to vss |
| lo_qp, lo_qn | cavmix_quad | 15 | 55.6, 55.6 | 16.0 and 14.1 to the two outputs, 13.4 to vss, 8.6 between them |
| out_p, out_n | cavmix_quad | 6 | 70.1, 70.1 | 16.0 and 14.1 to the LO nets, 12.4 and 10.8 to cs, 10.5 between them |
| out_p, out_n | cavmix_load | 10 | 238.6, 236.5 | 89 to vdd, 71.8 between them, 55 to vbp, 19 to 23 to vss |

So the common-source nodes carry 66 fF of wiring against 12 fF estimated, and each LO net
56 fF against 15 fF. The output nets' 240 fF sits beside the 0.9 pF output capacitors and the
16 x 16 um IF filter capacitor, so it moves the IF response little. The LO nets' extra 40 fF is
most of what the LO buffer lost: on the first extracted run the LO at the quad fell from 468 mV
(schematic) to 410 mV at slow_hot, and the single-tone gain at slow_hot from 6.59 dB to 6.07 dB.
The LO buffer's loads (230 to 270 ohm) and tail (2.8 to 3.2 mA) were raised for it; the
sign-off run in the README gives the figures that followed.

## Merged fingers

Magic extracts each gate finger as a device: 924 MOS instances in the three blocks where the
schematic has 30, and the convert bench ran 9 min 35 s for the four corners on four cores.
tools/merge_fingers.py merges the fingers that share every net, width and length into one
finger-sized device with m equal to their count (the kit scales charge and mismatch with m).
On the same extraction, the convert bench (signoff sim, 2026-12-25, before the LO buffer
change) gave:

| Netlist | typical gain (dB) | slow_hot gain (dB) | typical power (mW) | four corners, 4 cores |
|---|---|---|---|---|
| Magic's, one device a finger | 8.2965 | 6.067 | 10.450 | 9 min 35 s |
| merged, m = finger count | 8.2965 | 6.067 | 10.450 | 28 s |
| merged into one wide device, ng = finger count | 8.6919 | 6.5475 | 10.480 | 28 s |

The last line is not used: the kit's model divides the gate's outer fringe capacitance by ng,
so one wide device with ng fingers has about a third less gate capacitance than the same
fingers drawn apart (58 fF against 83 fF for 32 fingers of 2 um at 2.44 GHz, in a scratch
.ac of one device), and it read 0.4 dB of gain that the layout does not have.
