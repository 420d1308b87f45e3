# Simulator floor and ct power-up, every corner

Both benches run in the sign-off as project rows. These figures are from
`signoff sim signoff/cavmix.toml floor --corner C` and `... powerup --corner C`, one run at each
corner on 2026-12-24, on the schematic.

## Two-tone floor on a linear network

The floor deck keeps the two-tone deck's step, integration method and tolerance and its tone
plan, with a network of rppd and cap_cmim only between the sources and the nodes that the
extractor reads, so any IM3 read there is the simulator's and the extractor's own.

| Corner | IM3 at 20 MHz (dBc) | IM3 at 80 MHz (dBc) |
|---|---|---|
| typical | -182.4 | -182.9 |
| slow_cold | -181.7 | -178.9 |
| slow_hot | -199.5 | -187.3 |
| fast_cold | -181.7 | -178.9 |

The floor lies more than 88 dB under the -90 dBc bound and 125 dB under the mixer's IM3.

## ct after power-up

The supply and the 100 uA reference ramp from zero in 10 ns with the LO running. ct is the
replica loop's node (the RF centre tap), decoupled by 3.5 pF.

| Corner | Settled ct (V) | Overshoot (mV) | Within 1 % after (ns) |
|---|---|---|---|
| typical | 0.658 | 0.32 | 196 |
| slow_cold | 0.730 | 0.50 | 210 |
| slow_hot | 0.690 | 0.60 | 209 |
| fast_cold | 0.625 | 0.33 | 185 |

The peak of ct stays under 1 mV above its settled level at every corner, so the loop does not
ring.
