supply_drift, attempt 6: tail 130 uA with a narrow pair

Change: tail XMT 52 fingers (130 uA), pair W = 25 um at L = 0.5 um, Cc devices W = 18 um, XM5 W = 7.4 um.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1843 / -1.1669 deg, 1.26 degC/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 47.7 MHz at 1.6 V, 53.1 MHz at 2.0 V. Op-amp current 289 uA at 1.8 V.
Result: 30 uA more for little gain. Not kept.
Two other mixes were stopped on opamp_loop alone (tt, 27 C, 1.8 V), without a drift run: tail 140 uA with the output PMOS cut to W = 130 um (phase margin 50 deg), and tail 140 uA with the output stage kept (phase margin 58 deg, 299 uA).
