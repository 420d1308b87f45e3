# Reference current and LO power at the hot crossing with the highest resistors

What backs the datasheet's statement on the reference current. The two-tone bench of the
crossings configuration, on the extracted core, at slow_hot_wcs (ss, 1.08 V, 85 C, resistors and
capacitors wcs), a crossing outside the locked corners, with the reference (iref, the current into
ibias) and the LO source amplitude (lo_amp, volts of EMF a side from 50 ohm: 0.4472 V is 0 dBm,
0.8923 V is +6 dBm) set with --at. Run on 2026-12-26, one command for each line of the table:

```
signoff sim crossings/cavmix_crossings.toml twotone --corner slow_hot_wcs --at iref=110u --at lo_amp=0.8923
signoff sim crossings/cavmix_crossings.toml twotone --corner slow_hot_wcs --at iref=110u --at lo_amp=0.4472
signoff sim crossings/cavmix_crossings.toml twotone --corner slow_hot_wcs --at iref=100u --at lo_amp=0.8923
```

Each exits 1, because each misses the project's settled IIP3 row (at least +4 dBm), as this
crossing already does at 100 uA and 0 dBm (make crossings, runs/crossings.md: +3.47 dBm). The
IIP3 column is the specification's row, from the 30 to 80 ns record (limit at least +2 dBm).

| Reference (uA) | LO source (dBm) | Gain (dB) | IIP3, 30 to 80 ns (dBm) | IIP3 from 35 ns (dBm) | IIP3, 30 to 130 ns (dBm) | Window spread (dB) | Specification's IIP3 |
|---|---|---|---|---|---|---|---|
| 110 | +6 | 7.70 | +1.57 | +1.57 | +1.54 | 0.14 | missed |
| 110 | 0 | 7.56 | +2.88 | +2.86 | +2.84 | 0.16 | met |
| 100 | +6 | 7.51 | +2.33 | +2.34 | +2.30 | 0.16 | met |

The record started 5 ns later and the record of two cycles of the 20 MHz product read within
0.04 dB of the specification's window, so no settling tail stands in these figures. A reference
10 % high and the LO at the top of its range together take the crossing below +2 dBm; each alone
leaves it above. The reference's tolerance is not characterised at the locked corners.
