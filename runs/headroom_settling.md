# Headroom settling

The headroom bench reads every margin over 15 to 40 ns, once the LO runs, and again over 100 to
125 ns, and keeps the worse. To choose the second window the bench's deck was run to 400 ns in
place of 125 ns at slow_cold, the headroom corner, on the extracted core with the DC-coupled IF
followers (2026-12-25, the deck that `signoff sim signoff/cavmix.toml headroom --corner
slow_cold --samples 0` writes, with more windows), and read over 25 ns windows. Margins in mV.

| Window (ns) | quad | pair (cs) | bleeder | sink | LO tail | bias legs | pair current error (%) | LO peak (V) |
|---|---|---|---|---|---|---|---|---|
| 15 to 40 | 56.0 | 22.1 | 143.4 | 113.1 | 108.5 | 29.2 | -2.808 | 1.221 |
| 40 to 65 | 54.5 | 23.1 | 146.4 | 112.1 | 109.1 | 28.9 | -2.824 | 1.221 |
| 65 to 90 | 54.2 | 23.5 | 146.7 | 112.0 | 109.4 | 28.8 | -2.830 | 1.222 |
| 90 to 115 | 54.1 | 23.7 | 146.7 | 112.0 | 109.6 | 28.7 | -2.832 | 1.222 |
| 100 to 125 | 54.1 | 23.7 | 146.7 | 112.0 | 109.6 | 28.7 | -2.833 | 1.222 |
| 125 to 150 | 54.0 | 23.8 | 146.7 | 112.0 | 109.7 | 28.7 | -2.834 | 1.222 |
| 200 to 225 | 54.0 | 23.8 | 146.7 | 112.0 | 109.7 | 28.6 | -2.835 | 1.222 |
| 300 to 325 | 54.0 | 23.8 | 146.7 | 112.0 | 109.7 | 28.6 | -2.835 | 1.222 |
| 375 to 400 | 54.0 | 23.8 | 146.7 | 112.0 | 109.7 | 28.6 | -2.835 | 1.222 |

The circuit settles by about 90 ns, and from 100 ns every margin reads within 0.1 mV of its
value at 375 ns. The quad margin falls by 1.9 mV from the early window, and the pair, bleeder and
LO tail margins rise, so the rows take the quad, sink and bias legs from the settled window and
the pair, bleeder and LO tail from the early one. With the AC-coupled followers the same corner
fell from 56.3 to 50.7 mV by 400 ns (design review, RV-5); it now stays at 54.0 mV against the
50 mV of quad_headroom.
