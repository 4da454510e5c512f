supply_drift, attempt 4: input pair in strong inversion at L = 0.5 um

Change: input pair W = 10 um, L = 0.5 um, Cc devices W = 12 um.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1885 / -1.1784 deg, 0.73 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 40.2 MHz at 1.6 V, 43.9 MHz at 2.0 V, phase margin 61 deg at 1.6 V.
Result: the row would pass, but the scratch input noise at 500 kHz was 23.9 nV/rtHz against 11.3, much of it flicker noise from the small gate area. Not kept.
