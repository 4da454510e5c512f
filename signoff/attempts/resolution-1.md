resolution, attempt 1: op-amp bias current raised by half

Change: XMNIOPAB/XMNIOPAT in sirta_bias from W = 4 / 8 um to 6 / 12 um, so IOPA and with it every current in sirta_opamp rise by 1.5 (7.5 uA at tt into IB). The input pair is in weak inversion, so its thermal voltage noise falls as 1/sqrt(I).
Before (signoff sim noise and opamp_loop, extracted op-amp, bridge and drive, other blocks schematic): noise at ss_cold, 125 C 2.066 +- 0.104 mK (deterministic 2.091 mK), folded current 377.2 fA/rtHz. opamp_loop at ss_cold: GBW 25.7 / 31.2 MHz, phase margin 69.8 / 56.2 deg at -40 / 125 C (op-amp 152 / 242 uA). At ff_hot: 41.4 / 41.4 MHz, 76.2 / 61.3 deg.
After (same runs): noise at ss_cold, 125 C 1.995 +- 0.100 mK (deterministic 1.957 mK), folded current 354.7 fA/rtHz, op-amp share at 500 kHz 42.1 fA/rtHz against 50.6. opamp_loop at ss_cold: GBW 47.5 / 47.5 MHz, phase margin 55.2 / 19.9 deg (op-amp 237 / 366 uA). At ff_hot: 69.9 / 54.8 MHz, 56.8 / 40.8 deg.
Result: the resolution row is met by 5 uK, well inside its own uncertainty, and the phase margin row fails at ss_cold, 125 C (19.9 deg against 55) and ff_hot, 125 C (40.8 deg). GBW rises with the pair's gm while the non-dominant poles barely move, and the base design already has only 1.2 deg of margin at ss_cold, 125 C and a GBW of 25.7 MHz at ss_cold, -40 C, so neither a larger nor a smaller bias fits. Reverted.
