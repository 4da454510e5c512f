Noise bench: the op-amp's output voltage is not integrated current
==================================================================

The first noise deck referred the output noise of v(op,on) to a test current at the virtual ground. At tt, 125 C (noise bench, extracted core) that gave 463 fA/rtHz at 500 kHz and 1.0 pA/rtHz after folding the odd harmonics up to the 63rd, which would have put the resolution near 4 mK. Most of it was the op-amp's own voltage noise, which the integrator's output carries directly and which the reference makes look like a current through C_int rising with frequency. That voltage reaches the second integrator as a sample, after the first integrator's gain, and is never demodulated and summed with the bridge current.

The deck now reads the voltage across both integrating capacitors, v(SP) - v(ON) - v(SN) + v(OP), which holds only the charge that the demodulated current leaves. The same run gives 336 fA/rtHz at 500 kHz (bridge 332, op-amp 52) and 380 fA/rtHz folded. The op-amp's share still rises with frequency, because its voltage noise drives current into the capacitance at the virtual ground, and the sum stops at the 63rd harmonic (31.5 MHz), where the op-amp's loop gain ends.
