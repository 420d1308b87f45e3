# cavmix

cavmix is a double-balanced CMOS Gilbert-cell downconversion mixer for a low-IF receiver on IHP
SG13G2. It takes the 2.4 GHz ISM band to an IF of tens of MHz, runs from 1.08 to 1.32 V and from
-20 to 85 C, and uses sg13_lv MOS, rppd resistors and cap_cmim capacitors only. The RF port is a
100 ohm differential resistive match into a pseudo-differential NMOS transconductor with grounded
sources. An NMOS switching quad steers its current into rppd loads with PMOS bleeders, a
resistor-loaded LO buffer sets the LO amplitude at the quad gates, and NMOS source followers
drive the IF load of 10 kohm differential with 2 pF a side. All bias comes from one 100 uA
reference.

This is the first cut: every block is a transistor schematic, nothing is drawn yet.

```
                vdd ──────────────┬──────────────────────────────┐
                        RL ‖ PMOS bleeder (cavmix_load)          │
                         out_p          out_n ──C── cavmix_ifbuf ─┴─ if_p, if_n
                           │   cavmix_quad  │                  (source followers)
  rf_p ─┬─50─┐ ct   cs_p ──┤                ├── cs_n
  rf_n ─┴─50─┘ │    M1 (rf_p)      M2 (rf_n)     cavmix_gm
        replica stack      lo_qp, lo_qn ──C── cavmix_lobuf ── lo_p, lo_n
  ibias ── cavmix_bias: mirrors and replica legs (ib_rep, vbp, vgq, vifb, vbn_lo, vbn_if)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 100 uA reference current, sourced into the pin |
| rf_p, rf_n | input | RF, 100 ohm differential, AC-coupled by the source |
| lo_p, lo_n | input | LO at 2.400 GHz, 0 dBm, 100 ohm differential, AC-coupled by the source |
| if_p, if_n | output | IF, into 10 kohm differential and 2 pF a side |

## Results

All figures come from the schematic (transistors with estimated wire loads) in one run of
`signoff run signoff/cavmix.toml` on 2026-12-24, read from its spec/values.csv. The limit is
the specification's. Rows whose limit is not met stand in signoff/pending.

| Figure | typical | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| Conversion gain, single tone (dB) | 9.17 | 10.25 | 6.27 | 11.06 | at least 6 |
| Conversion gain, two-tone run (dB) | 9.05 | 10.10 | 6.16 | 10.93 | at least 6 |
| IIP3 (dBm) | +1.18 | -0.09 | +0.82 | +0.99 | at least +2, **not met** |
| S11, 2.3 to 2.5 GHz, worst (dB) (1) | -25.7 | -23.4 | -24.0 | -23.2 | at most -10 |
| LO at the IF output, worst of 16 seeds (mV) | 2.22 | | | | at most 3 |
| Supply power (mW) | 10.49 | | | | at most 16 |
| IIP2, worst of 4 seeds (dBm) | +39.9 | | | | at least +40, stretch, **not met** |
| Noise figure | not built | | | | at most 12 dB, stretch |
| Model IIP3 error | not built | | | | at most 2 dB |

(1) From `signoff sim signoff/cavmix.toml sparam` at each corner on 2026-12-24, after the
bench's S11 was corrected (doc/failures.md); the other rows come from the `signoff run`.

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs),
slow_hot (ss, 1.08 V, 85 C, passives bcs) and fast_cold (ff, 1.32 V, -20 C, passives wcs). The
same run also judges the plan's headroom stack, the LO drive, the power-up of the replica loop
and the simulator's two-tone floor; runs/bench_times.md has each bench's run time, and
runs/iip3_attempts.md the IIP3 attempts so far.

## Setting up and running

The project needs the sign-off tool `signoff`, ngspice 45 with the kit's OSDI models, xschem,
the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. `make setup` installs the rest (make,
patch, numpy and pytest). Two commands do everything on a fresh machine:

```
make setup signoff     # builds the netlists from xschem and runs the sign-off
make setup check       # the tests, then the sign-off of every configuration in signoff/
```

`make check` is the test command that CI runs. Only the last line SIGNOFF PASS of `signoff` is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is
the state of this first cut.

Other targets: `make sizing` reruns the IIP3 maps of the sizing analysis into runs/sizing.txt,
`make iip2` runs the IIP2 bench over its four seeds and records the result in runs/iip2.txt,
and `make lo_sweep` runs the LO buffer and the two-tone bench at four LO source levels into
runs/lo_sweep.txt.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the six leaf schematics, with the reason for each size beside its device |
| spice/cavmix.spice | the hand-written top level with the estimated wire loads |
| benches/ | ngspice decks of the sign-off benches and their shared fixture |
| cavmix/ | the device fits, the time-varying power series, the sizing maps and the tone extractor |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests, and the planted faults in tests/faults/ |
| runs/ | recorded runs |
| doc/ | the design review table and the design failures |
