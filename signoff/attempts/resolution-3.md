resolution, attempt 3: each harmonic weighted by the current that reaches C_int

Change: the noise bench folds, at each odd harmonic, the current that actually reaches C_int (the charge noise on both integrating capacitors referred through the ideal integrator, 2/(w C_int)) in place of the current at the virtual ground (the same charge noise divided by the closed-loop transfer), and sums to the 255th harmonic (127.5 MHz) in place of the 63rd. model.resolution.folded_density takes the transfer at each harmonic, with a closed-form test (a single-pole transfer on a white density).
Reason from the circuit: the demodulator sits between the virtual ground and C_int, so only the current that passes through it into C_int is demodulated and integrated. The flat sum divides the charge noise by a closed-loop transfer that is 1.00 up to a few MHz, rises to 2.85 at 31.5 MHz and peaks at 3.44 at 34.5 MHz (ss_cold, 125 C), then falls below 0.1 above 75 MHz. It therefore understates every harmonic above a few MHz, stops just below the peak, and never converges (340.7, 377.2, 461.9 and 1712 fA/rtHz summed to the 31st, 63rd, 95th and 255th). The weighted sum converges (344.1, 472.7, 725.5, 749.0, 760.9 and 765.2 fA/rtHz to the 31st, 63rd, 95th, 127th, 191st and 255th).
The peak is a resonance of the closed differential loop of the front end, the same circuit that opamp_loop breaks: at 34.5 MHz the impedance between YP and YN reaches 14 kohm (0.3 kohm at 500 kHz), and the demodulator's switch width (2 to 12 um) moves the peak only from 3.7 to 3.2 (scratch runs of the bench's deck).
Figures (signoff sim noise with the change, extracted op-amp, bridge and drive, other blocks schematic): ss_cold, 125 C 3.98 +- 0.20 mK, deterministic 4.17 mK, folded 765.2 fA/rtHz (bridge 331.5, op-amp 681.7), against 2.066 mK and 377.2 fA/rtHz with the flat sum. The other points: tt, -40 C 2.03 mK (peak 1.95 at 41.5 MHz), tt, 125 C 3.00 mK (3.25 at 41.5 MHz), ss_cold, -40 C 2.68 mK (1.93 at 30.5 MHz), ff_hot, 125 C 2.58 mK (3.19 at 48.5 MHz), against 1.32, 1.56, 1.86 and 1.41 mK on the pending list.
Result: the figure moves up, by a factor of 1.9 at ss_cold, 125 C, and the row misses at five of the six points instead of one (ff_hot, -40 C still meets it). The method is the better estimate and is kept as the noise bench's own, so the row stands unmet with these figures. Either the loop's peaking or the op-amp's voltage noise at 20 to 60 MHz must come down before the row can be met.
