supply_drift, attempt 3: narrower input pair, smaller Miller capacitor

Change: input pair XM1/XM2 from W = 100 to 25 um (L = 0.5 um), Cc devices from W = 26 to 18 um, for about the same GBW and 1.45 times the slew rate.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1646 / -1.1452 deg, 1.41 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 42.8 MHz at 1.6 V, 47.2 MHz at 2.0 V.
Result: first sign that the drift follows the pair's linear range. Input noise at 500 kHz (scratch .noise of the opamp_loop circuit with the bridge replaced by 0.5 pF, tt, 27 C, 1.8 V) rose from 11.3 to 16.4 nV/rtHz. Not kept.
