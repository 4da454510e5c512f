supply_drift, attempt 9: pair at W = 48 um, L = 2 um

Change: pair W = 48 um, L = 2 um, Cc devices W = 15 um, Rz L = 8 um, pair well still on VDD.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1607 / -1.1527 deg, 0.58 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 40.8 MHz at 1.6 V, 45.8 MHz at 2.0 V. Scratch noise 18.0 nV/rtHz.
Result: drift well within the row, but the larger gate-source voltage left the tail only 0.20 V at ss_cold, -40 C, 1.6 V (0.38 V before). Carried on in attempt 10.
