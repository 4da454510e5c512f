supply_drift, attempt 1: larger coupling capacitor to the output PMOS

Change: XCBA/XCBB in sirta_opamp from 2 pF (32 x 32 um) to 4 pF (45 x 45 um), so the PMOS half of the output stage carries more of the step at each REF edge.
Before (schematic, signoff sim drift, tt): phase -1.1375 / -1.1232 / -1.1088 deg at 1.6 / 1.8 / 2.0 V, c_per_v 2.082.
After (schematic, scratch copy of the drift decks at 1.6 and 2.0 V, tt, phase taken as drift.py takes it): -1.1390 / -1.1112 deg, 2.02 degC/V over 1.6 to 2.0 V.
GBW (schematic, opamp_loop deck, tt, 27 C): 49.1 MHz at 1.6 V, 55.5 MHz at 2.0 V.
Result: no real change. Reverted.
