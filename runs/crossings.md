# Corner crossings

The mixer's short benches and the two-tone deck were run, with the transconductor, quad and load from their extraction and the other blocks from their schematics, at the combinations of process, supply, temperature and passives that the specification allows and that none of the four locked corners covers. The rows and limits are those of the sign-off configuration and its locked limits for these benches, copied into crossings/cavmix_crossings.limits.toml. None of this gates CI.

| Crossing | MOS | VDD (V) | Temp (C) | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 | 85 | bcs (lowest resistors) |
| slow_cold_bcs | ss | 1.08 | -20 | bcs (lowest resistors) |
| typical_bcs | tt | 1.2 | 27 | bcs (lowest resistors) |
| typical_wcs | tt | 1.2 | 27 | wcs (highest resistors) |
| fast_hot | ff | 1.32 | 85 | wcs (highest resistors) |
| fast_cold_low | ff | 1.08 | -20 | wcs (highest resistors) |
| slow_hot_high | ss | 1.32 | 85 | bcs (lowest resistors) |

## Figures

A dash marks a figure that the run did not produce.

| Row | Limit | Unit | fast_hot_low | slow_cold_bcs | typical_bcs | typical_wcs | fast_hot | fast_cold_low | slow_hot_high |
|---|---|---|---|---|---|---|---|---|---|
| converts | ≥ 6 | dB | 6.922 | 8.117 | 8.005 | 9.493 | 9.216 | 9.677 | 7.486 |
| conversion_gain | ≥ 6 | dB | 6.664 | 7.854 | 7.741 | 9.066 | 8.794 | 9.264 | 7.209 |
| iip3 | ≥ 2 | dBm | 4.527 | 5.147 | 6.136 | 4.992 | 5.344 | 3.357 | 6.316 |
| pair_current | ≥ -10, ≤ 10 | % | 3.157 | -2.895 | 2.649 | 3.009 | 7.682 | 1.776 | 2.905 |
| pair_saturated | ≥ 0 | V | 0.01915 | 0.03267 | 0.03341 | 0.02048 | 0.02581 | 0.00159 | 0.05812 |
| quad_headroom | ≥ 0.05 | V | 0.07962 | 0.138 | 0.1924 | 0.09923 | 0.1804 | **0.0335** | 0.2741 |
| bleeder_headroom | ≥ 0.08 | V | 0.09177 | 0.1096 | 0.1208 | 0.1595 | 0.134 | 0.1516 | 0.1103 |
| sink_headroom | ≥ 0.05 | V | 0.142 | 0.09149 | 0.1143 | 0.09382 | 0.1321 | 0.06092 | 0.1657 |
| lo_tail_headroom | ≥ 0.05 | V | 0.07421 | 0.1148 | 0.1069 | 0.1019 | 0.09017 | 0.09293 | 0.1112 |
| lo_drive | ≥ 400 | mV | 502.8 | 503.6 | 529.6 | 585 | 616.7 | 555.5 | 534 |
| bias_legs_saturated | ≥ 0 | V | **-0.02358** | 0.0304 | 0.03734 | 0.03748 | **-0.04741** | 0.02813 | 0.05521 |
| lo_peak_voltage | ≤ 1.32 | V | 1.057 | 1.188 | 1.157 | 1.18 | 1.223 | 1.117 | 1.274 |

## Missed rows

| Crossing | Row | Figure | Limit | Missed by |
|---|---|---|---|---|
| fast_cold_low | quad_headroom | 0.0335 V | ≥ 0.05 V | 0.0165 V |
| fast_hot_low | bias_legs_saturated | -0.02358 V | ≥ 0 V | 0.0236 V |
| fast_hot | bias_legs_saturated | -0.04741 V | ≥ 0 V | 0.0474 V |

## Run

`make crossings`, 2026-12-25, exit 1. It runs:

    signoff sim crossings/cavmix_crossings.toml convert headroom lobuf --corner fast_hot_low,slow_cold_bcs,typical_bcs,typical_wcs,fast_hot,fast_cold_low,slow_hot_high -j 4
    signoff sim crossings/cavmix_crossings.toml twotone --corner fast_hot_low,slow_cold_bcs,typical_bcs,typical_wcs,fast_hot,fast_cold_low,slow_hot_high -j 4

The verdicts that signoff sim printed:

    row converts, met on the schematic: 6.9218 dB (at least 6) at fast_hot_low; 7 values from 6.9218 to 9.6773
    row pair_current, met on the schematic: 7.6818 % (at least -10, at most 10) at fast_hot; 7 values from -2.8947 to 7.6818
    row pair_saturated, met on the schematic: 0.00158957 V (at least 0) at fast_cold_low; 7 values from 0.0015896 to 0.05812
    row quad_headroom, missed on the schematic: 0.0335024 V (at least 0.05) at fast_cold_low; 7 values from 0.033502 to 0.27407, 1 outside
    row bleeder_headroom, met on the schematic: 0.0917699 V (at least 0.08) at fast_hot_low; 7 values from 0.09177 to 0.15955
    row sink_headroom, met on the schematic: 0.0609188 V (at least 0.05) at fast_cold_low; 7 values from 0.060919 to 0.16573
    row lo_tail_headroom, met on the schematic: 0.0742051 V (at least 0.05) at fast_hot_low; 7 values from 0.074205 to 0.11478
    row lo_drive, met on the schematic: 502.77 mV (at least 400) at fast_hot_low; 7 values from 502.77 to 616.71
    row bias_legs_saturated, missed on the schematic: -0.0474095 V (at least 0) at fast_hot; 7 values from -0.04741 to 0.05521, 2 outside
    row lo_peak_voltage, met on the schematic: 1.27399 V (at most 1.32) at slow_hot_high; 7 values from 1.0572 to 1.274
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/crossings/spec
    row conversion_gain, met on the schematic: 6.6643 dB (at least 6) at fast_hot_low; 7 values from 6.6643 to 9.2645
    row iip3, met on the schematic: 3.3572 dBm (at least 2) at fast_cold_low; 7 values from 3.3572 to 6.3165
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/crossings_twotone/spec

