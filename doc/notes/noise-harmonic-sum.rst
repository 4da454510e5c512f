Noise bench: the flat harmonic sum stops below a loop resonance
===============================================================

The noise bench's first version folded the input-referred current at each odd harmonic of the drive, that is the charge noise on C_int divided by the closed-loop transfer from a current at the virtual ground to C_int, and stopped at the 63rd harmonic (31.5 MHz). That transfer is not flat. At ss_cold, 125 C (noise bench's deck, extracted op-amp, bridge and drive) it is 1.00 at 500 kHz, 1.20 at 15.5 MHz, 2.85 at 31.5 MHz and 3.44 at 34.5 MHz, and it falls below 0.1 above 75 MHz. The impedance between YP and YN rises with it, from 0.3 kohm at 500 kHz to 14 kohm at the peak, so the virtual ground is lost there. Dividing by the transfer understates the noise that C_int integrates wherever the transfer is above 1, and it inflates the noise above the peak, so the sum grows without limit with the last harmonic (340.7, 377.2, 461.9 and 1712 fA/rtHz to the 31st, 63rd, 95th and 255th).

The demodulator lies between the virtual ground and C_int, and only the current that passes through it into C_int is demodulated and read. Folding that current, the charge noise referred through the ideal integrator 2/(w C_int), converges (749.0, 760.9 and 765.2 fA/rtHz to the 127th, 191st and 255th) and gives 3.98 +- 0.20 mK at ss_cold, 125 C (resolution attempt 3). The same method gives 2.03 and 3.00 mK at tt, 2.68 mK at ss_cold, -40 C and 1.49 and 2.58 mK at ff_hot (-40 and 125 C). The bench now folds this current, with a closed-form test of the weighting (a single-pole transfer on a white density), so the resolution row misses at every point but ff_hot, -40 C.

The peak does not square with opamp_loop's 56.2 deg at ss_cold, 125 C, since a loop with that margin peaks by about 1.1. The same single voltage injection at the op-amp inputs, run in the noise bench's deck, reads a loop gain that falls to 0.51 at 36 MHz and rises above 1 again near 48 MHz, a sign that the op-amp's input impedance there is not high against the impedance at YP. A double injection (voltage and current at the same break, scratch run of that deck) gives a loop gain that crosses 1 near 23 MHz but is still 0.61 at -180 deg near 36.6 MHz, a gain margin of about 4 dB, and a closed-loop peak of 2.6, close to the transfer's 3.44. opamp_loop reports phase margin alone from one injection, so it does not see this. The gain margin must be confirmed with a proper loop bench before the peak is taken as the loop's own.
