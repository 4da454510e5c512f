supply_drift, attempt 11: larger C_int (trial only, not kept)

Change: C_int in a scratch copy of sirta_int1 from 23 pF (107 x 107 um) to 34 pF (131 x 131 um), which cuts the integrator swing and so the chopper step by a third. C_int is a loop coefficient of the modulator, so this was run for information only.
Figures (schematic, scratch drift decks at 1.6 / 1.8 / 2.0 V, worst pair):
tt, old op-amp: -1.1935 / -1.1878 / -1.1802 deg, 1.11 degC/V.
tt, op-amp of attempt 10: -1.1932 / -1.1934 / -1.1912 deg, 0.33 degC/V.
ff_hot, old op-amp: 9.865 / 9.889 / 9.903 deg, 3.42 degC/V.
ff_hot, op-amp of attempt 10: 9.837 / 9.846 / 9.848 deg, 1.30 degC/V.
GBW is that of the op-amp used (attempt 10: 38.6 MHz at 1.6 V, 40.9 MHz at 2.0 V, tt, 27 C).
Result: the swing is the other lever. With a larger C_int the pair could go back toward a lower-noise size.
