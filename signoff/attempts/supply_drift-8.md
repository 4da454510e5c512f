supply_drift, attempt 8: pair at W = 64 um, L = 2 um

Change: pair W = 64 um, L = 2 um, Cc devices W = 17 um, Rz L = 7 um, a step back toward the old pair for less noise.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1555 / -1.1421 deg, 0.98 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 38.4 MHz at 1.6 V, 42.8 MHz at 2.0 V. Scratch noise 16.4 nV/rtHz.
Result: too close to the limit. Not kept.
