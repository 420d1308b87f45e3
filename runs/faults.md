# Planted circuit faults

## quad_long_gates

tests/faults/quad_long_gates.patch netlists and draws the quad switches M1 to M4 at L = 0.26 um
instead of 0.13 um. The schematic and the layout script change together (the unit pitch goes
from 3.0 to 3.2 um to fit the longer fingers), so on a patched copy the drawn quad still passes
`signoff run signoff/cavmix_quad.toml --only lvs,drc` and `make rules`. Only a simulation can
catch it. The sign-off plants it in a copy, rebuilds the netlists and the extracted core, and
reruns the converts row at the four corners, where slow_hot misses.

`signoff run signoff/cavmix.toml --only faults -j 2` caught it on 2026-12-25 with the figures
below (converts, 5.2456 dB at slow_hot). That run took 41 min, most of it the clean run of every
row that the check makes first.

Single-tone conversion gain of the convert bench, extracted core, 2026-12-25
(`signoff sim signoff/cavmix.toml convert --corner typical,slow_cold,slow_hot,fast_cold` on an
unpatched and a patched copy):

| Corner | Unpatched (dB) | Patched (dB) | Limit |
|---|---|---|---|
| typical | 8.83 | 8.27 | at least 6 |
| slow_cold | 9.54 | 8.99 | at least 6 |
| slow_hot | 6.74 | 5.25, missed | at least 6 |
| fast_cold | 10.41 | 10.19 | at least 6 |

### Common-source capacitance

The longer switches add gate capacitance, and the wider pitch takes some wiring away. Wiring is
cavmix.devices.extracted_cs_wire on build/merged. The device terms are
cavmix.devices.common_source_capacitance at the PSP operating point, called from a scratch
script with the switch geometry at each length, because the module's own switch geometry is
fixed at 0.13 um.

| Part of C_cs at typical | Unpatched (fF) | Patched (fF) |
|---|---|---|
| quad wiring (extracted) | 40.9 | 34.6 |
| transconductor wiring (extracted) | 25.0 | 25.0 |
| top-level estimate | 4.0 | 4.0 |
| conducting switch | 57.2 | 97.1 |
| off switch | 40.0 | 40.0 |
| M1 drain | 41.9 | 41.9 |
| total | 209.1 | 242.6 |

The conducting switch rises by 39 to 41 fF at the other three corners too. The quad wiring falls
by 6.3 fF because the drain stripes now sit 0.64 um from the source stripes instead of 0.51 um,
which removes 7.8 fF of coupling from cs to the outputs. A model that reads only the extracted
wiring therefore sees C_cs fall. It sees the rise only if it takes the switch length from the
drawn quad.

### Why slow_hot misses

C_cs is not the main cause. Each LO net carries 214 fF of switch gate instead of 136 fF, and the
LO at the quad gates (lobuf bench) falls from 563, 545, 495 and 623 mV to 481, 468, 419 and
537 mV at typical, slow_cold, slow_hot and fast_cold. lo_drive (at least 400 mV) is still met.
Single changes to the unpatched circuit at slow_hot (convert bench) split the 1.50 dB loss:

| Change at slow_hot | Gain (dB) |
|---|---|
| none | 6.74 |
| 34 fF more on each cs node (top-level estimate raised) | 6.67 |
| LO source EMF 0.315 V peak a side instead of 0.4472 V, 418 mV at the quad gates | 6.01 |
| the patch | 5.25 |

The remaining 0.7 dB is from the weaker switches and was not split further. The patch also
takes the quad's headroom at slow_hot from 95 mV to 38 mV (headroom bench), so quad_headroom
(at least 50 mV) misses there too.

### Other cuts tried

| Cut | How it was built | Figures, unpatched in parentheses | Outcome |
|---|---|---|---|
| quad at 3 um fingers (96 um) | drawn, LVS matches, DRC fails where rows 0 and 3 meet the substrate ring (not mended) | C_cs about +57 fF (quad wiring 52.4 fF); LO at the quad 499 / 485 / 444 / 547 mV; convert slow_hot 6.74 dB (6.74), fast_cold 10.35 dB (10.41); twotone IIP3 slow_cold 3.37 dBm (3.78), fast_cold 5.80 dBm (5.24) | no row missed |
| quad at 4 um fingers (128 um) | schematic and merged netlists edited, not drawn | C_cs about +90 fF from the devices; LO at the quad 442 mV at typical, 397 mV at slow_hot; convert slow_hot 6.57 dB | lo_drive missed by 3 mV at slow_hot only, too close to rely on |
| C_cs alone, 100 and 250 fF more on each node | top-level estimate raised, not a slip | twotone slow_hot gain 6.24 and 5.80 dB (6.47), slow_cold IIP3 3.44 and 2.22 dBm (3.78) | about 250 fF per node is needed to miss a row |

The unpatched two-tone figures are from the sign-off run in the README. Every other figure here
is from the extracted core with the LO buffer, IF buffer and bias as schematics.

### With the tracking bias

After the pair's bias was made to track temperature and the resistor corner (2026-12-25), the
gain keeps more margin at slow_hot and the patch no longer takes the single-tone gain under
6 dB, so the fault's row is now iip3. A copy of the project with the patch, rebuilt with `make
netlist layout`, through `signoff sim signoff/cavmix.toml lobuf headroom twotone convert
--corner slow_hot,slow_cold,fast_cold_low,typical --samples 0`:

| Figure | typical | slow_cold | slow_hot | fast_cold_low |
|---|---|---|---|---|
| convert gain (dB) | 7.74 | 7.48 | 6.08 | 7.60 |
| two-tone gain (dB) | 7.36 | 6.98 | 5.79 | 7.11 |
| IIP3, 30 to 80 ns (dBm) | +4.86 | +3.43 | +1.35 | +3.96 |
| LO at the quad gates (mV) | 477 | 402 | 458 | 415 |
| quad margin (mV) | | | -0.7 | |

Unpatched, the same benches read 8.08 / 7.80 / 7.31 / 7.75 dB single tone and +6.13 / +5.16 /
+4.54 / +5.64 dBm. The patch misses iip3, conversion_gain, quad_headroom and iip3_settled at
slow_hot, and keeps converts at 6.08 dB.
