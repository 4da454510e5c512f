supply_drift, attempt 7: strong-inversion pair at L = 2 um

Change: pair W = 40 um, L = 2 um (same W/L as attempt 4, 16 times the gate area), Cc devices W = 13 um.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1638 / -1.1540 deg, 0.71 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 37.9 MHz at 1.6 V, 41.1 MHz at 2.0 V, phase margin 56 to 61 deg.
Result: the drift of attempt 4 at less noise (scratch 19.1 nV/rtHz), but the halved Cc moved the compensation zero up and cost 11 deg of margin. With Rz from L = 5 to 8 um and Cc devices W = 14 um, the margin came back to 71 deg at 42.9 MHz (1.6 / 2.0 V: 40.6 / 45.4 MHz), and that version gave -1.1639 / -1.1563 deg, 0.55 degC/V. A pair at L = 3 um (W = 60 um) brought no lower noise.
