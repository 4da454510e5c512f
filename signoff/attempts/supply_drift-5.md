supply_drift, attempt 5: tail current doubled

Change: tail XMT from 40 to 80 fingers (200 uA), output NMOS XM5 W = 4.8 um to keep its 40 uA, pair and Cc unchanged. This doubles the slew rate without widening the pair's linear range.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1894 / -1.1704 deg, 1.37 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 63.5 MHz at 1.6 V, 72.9 MHz at 2.0 V. Op-amp current 360 uA at 1.8 V.
Result: twice the slew rate reached only 1.37, where the strong-inversion pair of attempt 4 reached 0.73 at the old current, so the pair's linear range counts for more than the slewing time. Not kept.
