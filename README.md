# cavmix

cavmix is a double-balanced CMOS Gilbert-cell downconversion mixer for a low-IF receiver on IHP
SG13G2. It takes the 2.4 GHz ISM band to an IF of tens of MHz, runs from 1.08 to 1.32 V and from
-20 to 85 C, and uses sg13_lv MOS, rppd and rhigh resistors and cap_cmim capacitors only. The RF port is a
100 ohm differential resistive match into a pseudo-differential NMOS transconductor with grounded
sources. An NMOS switching quad steers its current into rppd loads with PMOS bleeders, a
resistor-loaded LO buffer sets the LO amplitude at the quad gates, and NMOS source followers
drive the IF load of 10 kohm differential with 2 pF a side. All bias comes from one 100 uA
reference.

The pair's current is not fixed. A mirror device at a quarter of the reference diode's density,
with rhigh and rppd in its source, makes a current that falls with the mobility and with rhigh,
and the pair, the LO buffer's tail and the IF sinks run from it: about 1.6 mA a side at typical,
1.2 mA at the cold corners and 2.0 mA at slow_hot. gm times RL then moves much less over the
corners (single-tone gain 7.3 to 8.2 dB), so the cold corners no longer swing the IF hard at
1.08 V. The bleeders carry 0.705 of the pair current less a fixed 0.17 mA, from a copy of the
pair's replica, which holds RL's drop at 0.26 to 0.32 V. The quad-gate bias vgq stays on a fixed
mirror.

The core, the transconductor (cavmix_gm), the switching quad (cavmix_quad, in common centroid)
and the load with its bleeders (cavmix_load), is drawn in Magic Tcl scripts and simulated from
its extraction; the LO buffer, IF buffer and bias stay transistor schematics. Layout pictures:
doc/cavmix_gm.png, doc/cavmix_quad.png, doc/cavmix_load.png.

The model (cavmix/model.py) predicts the IIP3 and the noise from the mixer's node equations,
expanded to third order around their periodic steady state under the LO (cavmix/series.py), with
every device and capacitance taken from block runs at the corner. The sign-off runs it at every
corner beside the two-tone bench. doc/datasheet.md describes the IP, its results by corner and
the model, and `make datasheet` draws its plots.

```
                vdd ──────────────┬──────────────────────────────┐
                        RL ‖ PMOS bleeder (cavmix_load)          │
                         out_p          out_n ───── cavmix_ifbuf ─┴─ if_p, if_n
                           │   cavmix_quad  │                  (source followers)
  rf_p ─┬─50─┐ ct   cs_p ──┤                ├── cs_n
  rf_n ─┴─50─┘ │    M1 (rf_p)      M2 (rf_n)     cavmix_gm
        replica stack      lo_qp, lo_qn ──C── cavmix_lobuf ── lo_p, lo_n
  ibias ── cavmix_bias: tracking leg, mirrors and replica legs (ib_rep, vbp, vgq, vbn_lo, vbn_if; ct)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 100 uA reference current, exactly (every figure is at 100 uA), sourced into the pin |
| rf_p, rf_n | input | RF, 100 ohm differential, AC-coupled by the source |
| lo_p, lo_n | input | LO at 2.400 GHz, 0 dBm, 100 ohm differential (50 ohm a side to vss), AC-coupled by the source and again inside |
| if_p, if_n | output | IF, into 10 kohm differential and 2 pF a side |

## Results

Figures from `signoff sim signoff/cavmix.toml` runs of 2026-12-25 on the committed circuit, at
the five locked corners. The `signoff run signoff/cavmix.toml` of `.ci/run` on a clean clone the
same day read the same values (its spec/values.csv).
The transconductor, quad and load come from Magic's extraction (capacitance only, parallel
fingers merged by tools/merge_fingers.py), the other three blocks from their schematics; signoff
labels every such row "on the schematic" because three leaves are schematics. The limit is the
specification's; rows not met, and parts not built, stand in signoff/pending.

| Figure | typical | slow_cold | slow_hot | fast_cold | fast_cold_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain, single tone (dB) | 8.08 | 7.80 | 7.31 | 8.22 | 7.75 | at least 6 | extracted core |
| Conversion gain, two-tone run (dB) | 7.71 | 7.30 | 7.03 | 7.73 | 7.27 | at least 6 | extracted core |
| IIP3, 30 to 80 ns record (dBm) | +6.13 | +5.16 | +4.54 | +6.84 | +5.64 | at least +2 | extracted core |
| IIP3, settled, 30 to 130 ns record (dBm) | +6.10 | +5.13 | +4.52 | +6.80 | +5.60 | at least +4, project row | extracted core |
| IIP3 spread over record starts of 30 to 55 ns and the 100 ns record (dB) | 0.10 | 0.09 | 0.08 | 0.13 | 0.13 | at most 0.3, project row | extracted core |
| S11, 2.3 to 2.5 GHz, worst (dB) | -24.6 | -22.9 | -23.2 | -22.7 | -22.7 | at most -10 | extracted core |
| LO at the IF output, worst of 16 seeds (mV) | 0.49 | | | | | at most 3 | extracted core |
| Supply power (mW) | 10.45 | | | | | at most 16 | extracted core |
| IIP2, worst of 4 seeds, even part (dBm) | +46.0 | | | | | at least +40, stretch | extracted core |
| DSB noise figure at 40 MHz, estimate (dB) | 13.17 | 12.54 | 14.28 | 12.46 | 12.52 | at most 12, stretch, **not met** at every corner | .noise at 16 frozen LO phases, extracted core; noise bench (runs/noise.md) |
| Model IIP3 (dBm) | +6.43 | +5.56 | +4.41 | +7.69 | +6.20 | | model, parameters from block runs of the extracted core; make model (runs/model.md) |
| Transistor IIP3 the model is judged against, settled (dBm) | +6.10 | +5.13 | +4.52 | +6.80 | +5.60 | | model bench's own two-tone run, extracted core; make model (runs/model.md) |
| Model IIP3 error against the transistors (dB) | 0.33 | 0.43 | 0.10 | 0.90 | 0.60 | at most 2 | model bench; make model (runs/model.md) |

The corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, passives wcs),
slow_hot (ss, 1.08 V, 85 C, passives bcs), fast_cold (ff, 1.32 V, -20 C, passives wcs) and
fast_cold_low (ff, 1.08 V, -20 C, passives wcs). The same run judges the project's own rows:
the headroom stack at every corner (read early and settled, the worse kept) and with eight
mismatch seeds at typical, the pair current against its replica and within 1.0 to 2.5 mA, the
margin of every bias leg, the highest LO voltage, the LO drive, the IIP3's agreement over record
starts and its settled figure, the power-up of every bias net and the simulator's two-tone floor.
The least margins over the five corners are 57.5 mV for the quad (limit 50) and 30.6 mV for the
pair, both at slow_hot. Each block's configuration (signoff/cavmix_gm.toml, cavmix_quad.toml,
cavmix_load.toml) passes DRC and LVS and converts at every corner with that block extracted and
the other drawn blocks from their extractions; the quad's carries a planted layout fault. The LO
buffer, IF buffer and bias have configurations of the same kind, whose rows stand in
signoff/pending until those blocks are drawn. The sign-off configuration carries two planted
circuit faults, the LO buffer's outputs in phase, which must fail converts_typical, and the
quad's gates drawn twice as long, which must fail iip3.

Recorded runs outside CI, each in runs/ with its date:

| Run | What it shows |
|---|---|
| `make drift` (runs/drift.md) | the two-tone bench at the five locked corners, each record read from later starts and over two cycles of 20 MHz |
| `make crossings` (runs/crossings.md) | eight crossings outside the locked corners; two at 1.08 V and 85 C with the highest resistors miss the quad margin and the settled IIP3, listed in signoff/pending |
| `make compression` (runs/compression.md) | input P1dB -7.8 dBm available at typical and the fold-back above 0 dBm; recorded before the DC-coupled followers and the tracking bias, not rerun |
| `make slow_start` (runs/slow_start.txt) | the power-up bench with 100 pF and 1 nF DC blocks; recorded before the DC-coupled followers and the tracking bias, not rerun |
| `make iip2` (runs/iip2.txt) | IIP2 from the even part over four seeds at typical |
| runs/iip2_settling.md | the IIP2 bench's even part against its record start, which sets its 60 ns of settling |
| runs/headroom_settling.md | the headroom margins at slow_cold over 25 ns windows to 400 ns, which set the settled window |
| runs/extraction.md | extracted capacitance against the estimates, and the finger merge against Magic's netlist |
| runs/row_checks.md | each of the project's own rows in a case where it fails |
| runs/reference.md | the two-tone run at ss, 1.08 V, 85 C, wcs with the reference 10 % high and the LO at +6 dBm, which misses the specification's IIP3 |
| runs/iip3_attempts.md | every IIP3 attempt, on the schematic and on the drawn core, with the tracking bias in attempt 6 |
| `make lo_sweep` (runs/lo_sweep.md) | two-tone gain and IIP3 and the LO at the quad gates, LO source from -6 to +6 dBm; recorded before the DC-coupled followers and the tracking bias, not rerun |
| `make s11` (runs/s11.md) | the S11 curve from 2.3 to 2.5 GHz; recorded before the DC-coupled followers and the tracking bias, not rerun (the sparam bench on the present circuit is in the results above) |
| `make area` (runs/area.md) | the bounding boxes of the drawn blocks |
| `make model` (runs/model.md) | the model bench at the five locked corners: model and settled transistor IIP3, the IIP3 of each block alone, and the model's noise budget |
| `make maps` (runs/model_maps.md) | the model's IIP3 against the LO amplitude and against the pair bias, with two-tone runs beside it; recorded before the DC-coupled followers and the tracking bias, not rerun |
| runs/noise.md | the noise bench's method and its budget by contributor, at the five corners with the tracking bias |
| runs/faults.md | the planted quad fault (gates drawn at 0.26 um): what it costs at each corner, now caught by the IIP3 row |
| `make fault_model` (runs/fault_model.md) | the model bench on a copy with that fault; recorded before the DC-coupled followers and the tracking bias, not rerun |

## Setting up and running

The project needs the sign-off tool `signoff`, ngspice 45 with the kit's OSDI models, xschem,
Magic, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11. `make setup` installs the rest
(make, patch, numpy, pytest, the klayout module for the rule script and matplotlib for the
datasheet's plots). Two commands do everything on a fresh machine:

```
make setup signoff     # builds the netlists from xschem and runs the sign-off
make setup check       # the tests, then the sign-off of every configuration in signoff/
```

`make check` is the test command that CI runs: the unit tests, `make rules` (tools/rules.py, the
project's own measurement of the kit's LU.b and wide-metal spacing rules on each drawn block),
then the sign-off of every configuration. Only the last line SIGNOFF PASS of `signoff` is
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

`make layout` runs each script in layout/ through Magic into build/gds/, then extracts each block
with `signoff extract layout/extract.toml CELL` and merges its fingers into build/merged/, the
netlists that the sign-off simulates. Other targets: `make crossings`, `make compression`,
`make drift` and `make slow_start` (above), `make sizing` reruns the IIP3 maps of the sizing analysis into runs/sizing.txt,
`make iip2` runs the IIP2 bench over its four seeds and records the result in runs/iip2.txt,
and `make lo_sweep` runs the LO buffer and the two-tone bench at seven LO source levels and
the five locked corners into runs/lo_sweep.md. `make model` runs the model bench at the five locked corners into runs/model.md, and `make maps` the model's IIP3 maps, with two-tone runs beside them, into runs/model_maps.md (about 25 minutes). `make datasheet` draws the plots of doc/datasheet.md
into doc/plots from the records in runs/ alone, and runs no simulation.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | the six leaf schematics, with the reason for each size beside its device |
| spice/cavmix.spice | the hand-written top level with the estimated wire loads |
| layout/ | the Magic Tcl scripts of the three drawn blocks, and the extraction configuration |
| crossings/ | the crossing corners' configuration and limits, and the table writer, outside CI |
| tools/ | the netlister, the rule script, the finger merge, the EXTBlock fix, the layout PNG writer, the sweep records and the datasheet's plots |
| benches/ | ngspice decks of the sign-off benches and their shared fixture |
| cavmix/ | the device fits and sweep tables, the time-varying power series and the mixer's periodic network, the model, maps and noise benches, the sizing maps, the headroom bench and the tone extractor |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests, and the planted faults in tests/faults/ |
| runs/ | recorded runs |
| doc/ | the datasheet and its plots, the design review table and the design failures |
