resolution, attempt 2: demodulator switches at half width

Change: the eight switches of sirta_chopper (XS1N to XS4P) from W = 4 um to 2 um, which halves their capacitance at the virtual ground (YP/YN) and doubles their on-resistance, which sits inside the loop.
Scratch sweep first (the noise bench's front-end deck at ss_cold, 125 C, ngspice directly, extracted op-amp, bridge and drive): the folded current is 377.0, 376.7, 377.1 and 378.6 fA/rtHz with switches of 2, 4, 6 and 12 um, and 375.9 / 381.2 / 390.6 fA/rtHz with 20 fF removed from / 100 fF and 300 fF added to each of YP and YN. The schematic blocks hang about 50 fF a side on the virtual ground (switches and the 30 fF wire estimate), worth about 1 fA/rtHz, so no change of them can take the 17 fA/rtHz that the row needs.
Figures (signoff sim noise at ss_cold, 125 C, extracted op-amp, bridge and drive, other blocks schematic): 1.957 +- 0.098 mK, deterministic 2.073 mK (in 2.045, quantization 0.334 mK), folded current 377.45 fA/rtHz, against 2.066 +- 0.104 mK, deterministic 2.091 mK (in 2.044, quantization 0.441 mK) and 377.19 fA/rtHz before.
opamp_loop (same configuration): ss_cold GBW 25.7 / 31.2 MHz, phase margin 70.5 / 58.9 deg at -40 / 125 C; ff_hot 41.5 / 41.3 MHz, 77.4 / 63.2 deg, common-mode phase margin 49.8 deg at ff_hot, 125 C (95.5 deg before).
Result: the row's figure falls under 2 mK, but the noise does not. The folded density rose by 0.3 fA/rtHz, and the 0.11 mK drop comes from the 200 seeded conversions and the quantization term, which follow the model's block parameters and move with any change to the chopper. A pass that lies inside the figure's own uncertainty (0.10 mK) and has no cause in the noise is not a fix. Reverted, without running drift or mod.
