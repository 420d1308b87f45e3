# Corner crossings

The mixer's short benches and the two-tone deck were run, with the transconductor, quad and load from their extraction and the other blocks from their schematics, at the combinations of process, supply, temperature and passives that the specification allows and that none of the five locked corners covers. The rows and limits are those of the sign-off configuration and its locked limits for these benches, copied into crossings/cavmix_crossings.limits.toml. None of this gates CI.

| Crossing | MOS | VDD (V) | Temp (C) | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 | 85 | bcs (lowest resistors) |
| slow_cold_bcs | ss | 1.08 | -20 | bcs (lowest resistors) |
| typical_bcs | tt | 1.2 | 27 | bcs (lowest resistors) |
| typical_wcs | tt | 1.2 | 27 | wcs (highest resistors) |
| fast_hot | ff | 1.32 | 85 | wcs (highest resistors) |
| slow_hot_wcs | ss | 1.08 | 85 | wcs (highest resistors) |
| fast_hot_low_wcs | ff | 1.08 | 85 | wcs (highest resistors) |
| slow_hot_high | ss | 1.32 | 85 | bcs (lowest resistors) |

## Figures

A dash marks a figure that the run did not produce.

| Row | Limit | Unit | fast_hot_low | slow_cold_bcs | typical_bcs | typical_wcs | fast_hot | slow_hot_wcs | fast_hot_low_wcs | slow_hot_high |
|---|---|---|---|---|---|---|---|---|---|---|
| converts | ≥ 6 | dB | 7.399 | 7.57 | 7.907 | 8.196 | 8.655 | 7.842 | 7.887 | 8.05 |
| conversion_gain | ≥ 6 | dB | 7.124 | 7.274 | 7.62 | 7.709 | 8.177 | 7.359 | 7.425 | 7.757 |
| iip3 | ≥ 2 | dBm | 4.426 | 6.064 | 6.393 | 5.811 | 5.763 | 3.516 | 3.705 | 6.06 |
| window_agreement | ≤ 0.3 | dB | 0.09733 | 0.04266 | 0.06384 | 0.1225 | 0.1551 | 0.1747 | 0.2267 | 0.06529 |
| iip3_settled | ≥ 4 | dBm | 4.394 | 6.054 | 6.375 | 5.774 | 5.715 | **3.469** | **3.643** | 6.04 |
| pair_current | ≥ -10, ≤ 10 | % | 2.565 | 0.9519 | 2.984 | 3.264 | 5.514 | 1.415 | 2.961 | 3.046 |
| pair_bias_range | ≥ 1, ≤ 2.5 | mA | 2.042 | 1.525 | 1.796 | 1.45 | 1.748 | 1.644 | 1.677 | 2.087 |
| pair_saturated | ≥ 0 | V | 0.01528 | 0.07168 | 0.05764 | 0.08218 | 0.06479 | 0.05348 | 0.0387 | 0.05767 |
| quad_headroom | ≥ 0.05 | V | 0.06234 | 0.1641 | 0.2018 | 0.1801 | 0.2036 | **0.02479** | **0.02918** | 0.234 |
| bleeder_headroom | ≥ 0.08 | V | 0.0957 | 0.1043 | 0.1068 | 0.1191 | 0.1196 | 0.1209 | 0.1104 | 0.1133 |
| sink_headroom | ≥ 0.05 | V | 0.2303 | 0.1829 | 0.3058 | 0.3102 | 0.4293 | 0.1365 | 0.2327 | 0.3314 |
| lo_tail_headroom | ≥ 0.05 | V | 0.05015 | 0.1363 | 0.1138 | 0.1395 | 0.1076 | 0.09009 | 0.0729 | 0.09709 |
| lo_drive | ≥ 400 | mV | 524 | 487.5 | 553.2 | 537.7 | 619.9 | 528 | 528 | 611.4 |
| bias_legs_saturated | ≥ 0 | V | 0.0159 | 0.01639 | 0.02636 | 0.03126 | 0.01149 | 0.004612 | 0.01149 | 0.02967 |
| lo_peak_voltage | ≤ 1.32 | V | 1.074 | 1.177 | 1.152 | 1.154 | 1.218 | 1.203 | 1.085 | 1.239 |

## Missed rows

| Crossing | Row | Figure | Limit | Missed by |
|---|---|---|---|---|
| slow_hot_wcs | iip3_settled | 3.469 dBm | ≥ 4 dBm | 0.531 dBm |
| fast_hot_low_wcs | iip3_settled | 3.643 dBm | ≥ 4 dBm | 0.357 dBm |
| slow_hot_wcs | quad_headroom | 0.02479 V | ≥ 0.05 V | 0.0252 V |
| fast_hot_low_wcs | quad_headroom | 0.02918 V | ≥ 0.05 V | 0.0208 V |

## Run

`make crossings`, 2026-12-25, exit 1. It runs:

    signoff sim crossings/cavmix_crossings.toml convert headroom lobuf --corner fast_hot_low,slow_cold_bcs,typical_bcs,typical_wcs,fast_hot,slow_hot_high,slow_hot_wcs,fast_hot_low_wcs -j 4
    signoff sim crossings/cavmix_crossings.toml twotone --corner fast_hot_low,slow_cold_bcs,typical_bcs,typical_wcs,fast_hot,slow_hot_high,slow_hot_wcs,fast_hot_low_wcs -j 4

The verdicts that signoff sim printed:

    row converts, met on the schematic: 7.3988 dB (at least 6) at fast_hot_low; 8 values from 7.3988 to 8.6547
    row pair_current, met on the schematic: 5.5139 % (at least -10, at most 10) at fast_hot; 8 values from 0.95188 to 5.5139
    row pair_bias_range, met on the schematic: 2.08748 mA (at least 1, at most 2.5) at slow_hot_high; 8 values from 1.4497 to 2.0875
    row pair_saturated, met on the schematic: 0.0152844 V (at least 0) at fast_hot_low; 8 values from 0.015284 to 0.082177
    row quad_headroom, missed on the schematic: 0.0247895 V (at least 0.05) at slow_hot_wcs; 8 values from 0.024789 to 0.23396, 2 outside
    row bleeder_headroom, met on the schematic: 0.0956954 V (at least 0.08) at fast_hot_low; 8 values from 0.095695 to 0.12088
    row sink_headroom, met on the schematic: 0.136503 V (at least 0.05) at slow_hot_wcs; 8 values from 0.1365 to 0.42935
    row lo_tail_headroom, met on the schematic: 0.0501516 V (at least 0.05) at fast_hot_low; 8 values from 0.050152 to 0.13949
    row lo_drive, met on the schematic: 487.52 mV (at least 400) at slow_cold_bcs; 8 values from 487.52 to 619.91
    row bias_legs_saturated, met on the schematic: 0.00461181 V (at least 0) at slow_hot_wcs; 8 values from 0.0046118 to 0.031263
    row lo_peak_voltage, met on the schematic: 1.23917 V (at most 1.32) at slow_hot_high; 8 values from 1.0741 to 1.2392
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/crossings/spec
    row conversion_gain, met on the schematic: 7.1237 dB (at least 6) at fast_hot_low; 8 values from 7.1237 to 8.1771
    row iip3, met on the schematic: 3.5163 dBm (at least 2) at slow_hot_wcs; 8 values from 3.5163 to 6.3928
    row window_agreement, met on the schematic: 0.2267 dB (at most 0.3) at fast_hot_low_wcs; 8 values from 0.042662 to 0.2267
    row iip3_settled, missed on the schematic: 3.4688 dBm (at least 4) at slow_hot_wcs; 8 values from 3.4688 to 6.3749, 2 outside
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/crossings_twotone/spec

