# The project's own rows, each in a case where it fails

Each row that the project adds to the sign-off configuration, with a run in which it misses its
limit, so that it is known to be able to fail.

| Row | Failing case | Figure | Run |
|---|---|---|---|
| bias_legs_saturated | crossing ff, 1.32 V, 85 C, highest resistors, before R1 and R2 were shortened | -47.4 mV (MPR) | `make crossings`, 2026-12-25, on the circuit before the tracking bias; met on the present one |
| bias_legs_saturated | MC0 at 8 fingers (runs/iip3_attempts.md, W13), slow_hot | -0.6 mV (MP5) | scratch copy of the bias netlist, 2026-12-25 |
| lo_peak_voltage | fast_cold with the LO source at 1.4 V EMF a side (+9.9 dBm) | 1.4995 V against 1.32 V | below |
| ct_settles, bias_settles | typical with 1 nF DC blocks on the bench | 3000 ns (not settled by the end of the 3 us run) | `make slow_start`, runs/slow_start.txt |
| ct_no_ringing | the circuit before the vgq leg was doubled (37.5 uA, 1.4 pF on vgq) | 16.6 / 24.7 / 26.4 / 20.6 mV (fast_cold, slow_cold, slow_hot, typical) | below |
| quad_headroom, pair_saturated and the other headroom rows | crossing ss, 1.08 V, 85 C, highest resistors | quad 24.8 mV against 50 mV | `make crossings`, runs/crossings.md, 2026-12-25 |
| window_agreement | W16 of runs/iip3_attempts.md (one replica stack on ct), fast_cold | 0.38 dB against 0.3 dB | scratch copy of the bias netlist, 2026-12-25; also the tests `test_tail_spreads_the_windows` and `test_coupled_floor_spreads_the_windows` |
| iip3_settled | crossing ss, 1.08 V, 85 C, highest resistors | +3.47 dBm against +4 dBm | `make crossings`, runs/crossings.md, 2026-12-25 |
| pair_bias_range | the tracking leg's source resistors at half their length, slow_hot | 2.73 mA against 2.5 mA (2.35 mA at typical, inside) | below |
| pair_current | the transconductor replica's cascode gate on ct instead of vgq, in the schematic | not measured: the headroom bench finds the cascode by its gate net and stops, so the row fails | below |
| pair_current_seeds, pair_saturated_seeds, quad_headroom_seeds, bleeder_headroom_seeds | none kept | | see below |

lo_peak_voltage, 2026-12-25, on the drawn core:

    signoff sim signoff/cavmix.toml headroom --corner fast_cold --samples 0 --at lo_amp=0.4472,1.0,1.4
    lo_amp 0.4472: lo_peak_v = 1.2468, lo_amp 1.0: 1.3054, lo_amp 1.4: 1.4995
    row lo_peak_voltage, missed on the schematic: 1.49946 V (at most 1.32) at fast_cold lo_amp=1.4

At 0 dBm the highest node is a LO buffer drain, which cannot pass vdd; with a larger LO the
buffer's gates and the quad's gates go higher.

ct_no_ringing: `signoff sim signoff/cavmix.toml powerup --corner typical,slow_cold,slow_hot,fast_cold`
on a working tree of 2026-12-25 with the LO buffer's input already AC coupled but the vgq leg
still at 37.5 uA and its 1.4 pF decoupling cap in place (doc/failures.md). That circuit is not
kept in the history, so the run cannot be repeated from a commit.

The seeds rows judge the same figures as the corner rows above them, with eight fixed mismatch
seeds at typical; the review of the first cut measured the pair current up to 11.9 % high with
eight seeds, which pair_current_seeds would fail, but that run was made on a copy that the
project does not keep, and no failing seeds run of the present circuit exists.

pair_bias_range and pair_current, 2026-12-25, on copies of the project (not kept):

    RH 1 x 0.52 um and RW 1 x 2.75 um in build/netlist/cavmix_bias.spice:
    signoff sim signoff/cavmix.toml headroom --corner typical,slow_hot --samples 0
    row pair_bias_range, missed on the schematic: 2.73221 mA (at least 1, at most 2.5) at slow_hot

    XMR2's gate on ct in build/netlist/cavmix_gm.spice:
    signoff sim signoff/cavmix.toml headroom --corner typical --samples 0 --schematic
    headroom: no nmos in cavmix_gm with its gate on vgq between ['ct', 'rep_mid']

No run kept shows the restated pair_current reading more than 10 % off its replica's ratio.
