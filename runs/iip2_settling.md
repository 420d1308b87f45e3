# IIP2 settling

The IIP2 deck runs each mismatch sample twice, the second time with both RF tones turned over
(rf_sign = -1), and reads the 10 MHz difference tone from half the sum of the two records. To
choose where its record starts, the deck was run once to 300 ns in place of 160 ns, on the
extracted core at typical with two mismatch seeds (`signoff sim signoff/cavmix.toml iip2
--corner typical --samples 2`, 2026-12-25, DC-coupled IF followers), and both records were read
with `cavmix.tones.iip2_figures` over 100 ns from each start below. The first run alone is
its own 10 MHz bin, the reading of the earlier one-run deck.

| Record start (ns) | Sample 1, even part (dBc) | Sample 1, first run alone (dBc) | Sample 2, even part (dBc) | Sample 2, first run alone (dBc) |
|---|---|---|---|---|
| 10 | -72.41 | -67.72 | -70.94 | -79.14 |
| 20 | -73.54 | -70.55 | -76.76 | -69.79 |
| 30 | -73.56 | -73.56 | -77.67 | -75.18 |
| 40 | -74.06 | -73.23 | -77.35 | -78.61 |
| 50 | -74.52 | -74.03 | -77.32 | -77.89 |
| 60 | -74.72 | -74.46 | -77.47 | -77.73 |
| 70 | -74.74 | -74.64 | -77.58 | -77.60 |
| 80 | -74.72 | -74.32 | -77.58 | -77.67 |
| 100 | -74.78 | -74.68 | -77.42 | -77.31 |
| 120 | -74.84 | -74.53 | -77.32 | -77.57 |
| 150 | -74.84 | -74.51 | -77.35 | -77.59 |
| 200 | -74.83 | -74.51 | -77.36 | -77.58 |

From 60 ns on, the even part stays within 0.15 dB of its value after 120 ns for both seeds,
so the deck settles for 60 ns and records 100 ns, one cycle of 10 MHz, to 160 ns. Records of
200 ns from the same starts read within 0.1 dB of the 100 ns ones (sample 1: -74.78 dBc from
60 ns). Before 50 ns the odd part of the 10 MHz bin, which is what follows the RF's sign, is
27 uV at a 10 ns start and falls to under 1 uV by 50 ns, so it is the RF tones' own switch-on
that the sum removes.

On the schematic with no mismatch (`signoff sim signoff/cavmix.toml iip2 --corner typical
--samples 0 --schematic`, the 160 ns deck) the even part reads -238 dBc, where the IM2 is zero
by symmetry.
