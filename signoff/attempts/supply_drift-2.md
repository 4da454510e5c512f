supply_drift, attempt 2: more capacitance on the integrator's output nodes

Change: OP and ON loads in a scratch copy of sirta_int1 raised from 0.25 pF to 1.25 pF (MIM 25 x 25 um), so that charge sharing with the op-amp output at a REF edge moves the C_int plates less.
Figures (schematic, scratch drift decks at 1.6 and 2.0 V, tt): -1.1489 / -1.1199 deg, 2.10 degC/V. The op-amp was unchanged, so GBW was not rerun.
Result: the step at the input shrank by about 7 % and the drift did not move. Reverted.
