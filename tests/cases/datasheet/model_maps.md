# A maps record for the tests

## Last run

make maps, 2026-12-22, exit 0. Test case.

### IIP3 against the LO amplitude

| Corner | LO at the quad (mV) | Model IIP3 (dBm) | Model gain (dB) |
|---|---|---|---|
| typical | 400.0 | 4.00 | 7.50 |
| typical | 500.0 | 5.00 | 8.20 |
| typical | 600.0 | 5.30 | 8.60 |
| typical | 700.0 | 5.10 | 8.80 |

### The LO optimum that C_cs sets

| Corner | C_cs (fF) | Delivered LO (mV) | Model IIP3 there (dBm) | Optimum LO (mV) | Model IIP3 at the optimum (dBm) |
|---|---|---|---|---|---|
| typical | 230.4 | 562.2 | 5.29 | 619.6 | 5.37 |

### IIP3 against the pair bias, set by the reference current

| Corner | Reference (uA) | Pair current, model (mA) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |
|---|---|---|---|---|
| typical | 80 | 1.651 | 5.21 | 5.66 |
| typical | 90 | 1.854 | 5.39 | - |
| typical | 100 | 2.055 | 5.29 | 5.62 |

signoff sim output:

    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/maps/spec
