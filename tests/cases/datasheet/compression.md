# Compression, a test case

Hand-made gains with a known 1 dB point at -8 dBm available.

## Last run

make compression, 2026-12-20, exit 0:

    convert typical rf_amp=0.028216: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=10.0, if_mv=89.228, port_mv=14.108
    convert typical rf_amp=0.056299: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=9.95, if_mv=177.01, port_mv=28.15
    convert typical rf_amp=0.11233: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=9.6, if_mv=339.24, port_mv=56.166
    convert typical rf_amp=0.15867: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=9.2, if_mv=457.62, port_mv=79.336
    convert typical rf_amp=0.22413: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=8.6, if_mv=603.26, port_mv=112.07
    convert typical rf_amp=0.31659: supply_a=-0.0092, supply_v=1.2, power_mw=11.07, gain_db=7.5, if_mv=750.76, port_mv=158.3
    row converts_typical, met on the schematic: 7.5 dB (at least 6) at typical rf_amp=0.31659; 6 values from 7.5 to 10
    Not a sign-off. Schematic of cavmix_lobuf, cavmix_ifbuf, cavmix_bias; runs in build/signoff/compression/spec
