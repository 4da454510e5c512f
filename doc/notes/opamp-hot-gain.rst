First-stage gain when hot
=========================

The PMOS side of the telescopic stage limits its output resistance, and its room shrinks when hot: from the tail node (about 0.95 V at ff, 2.0 V, 125 C) to the first stage's output (about 0.53 V) only 0.4 V is left for the pair and its cascode. With 0.5 um cascodes A1 was 153 at ff_hot, 125 C and 247 at ss_cold, 125 C (opamp_loop circuit, 1 Hz), against 300 and more when cold.

Cascodes of 1 um length raised A1 above 300 everywhere, but their gate capacitance put a pole at the pair's drains near 50 MHz, and the phase margin fell to 53.8 deg at ss_cold, 125 C. The cascodes are now 360/0.75 um, the output NMOS is in moderate inversion so that the Miller nodes sit 30 mV lower when hot, the load degeneration drops 0.15 V instead of 0.2 V, and the pair is 704/1.1 um, whose output resistance was the other half of the limit. With a 1 um pair A1 was 296 at ff_hot, 125 C; it is now 327 there (opamp_design), with a phase margin of 57.7 deg at ss_cold, 125 C (opamp_loop). The longer pair cost 5 % of GBW.
