# The project's own rows, each in a case where it fails

Each row that the project adds to the sign-off configuration, with a run in which it misses its
limit, so that it is known to be able to fail.

| Row | Failing case | Figure | Run |
|---|---|---|---|
| bias_legs_saturated | crossing ff, 1.32 V, 85 C, highest resistors | -47.4 mV (MPR) | `make crossings`, runs/crossings.md, 2026-12-25 |
| lo_peak_voltage | fast_cold with the LO source at 1.4 V EMF a side (+9.9 dBm) | 1.4995 V against 1.32 V | below |
| ct_settles, bias_settles | typical with 1 nF DC blocks on the bench | 3000 ns (not settled by the end of the 3 us run) | `make slow_start`, runs/slow_start.txt |
| ct_no_ringing | the circuit before the vgq leg was doubled (37.5 uA, 1.4 pF on vgq) | 16.6 / 24.7 / 26.4 / 20.6 mV (fast_cold, slow_cold, slow_hot, typical) | below |
| quad_headroom, pair_saturated and the other headroom rows | crossing ff, 1.08 V, -20 C, highest resistors | quad 33.5 mV against 50 mV | `make crossings` |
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
