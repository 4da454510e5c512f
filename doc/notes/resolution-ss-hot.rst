Resolution at ss_cold, 125 C
============================

The resolution row misses at the ss_cold corner's process and supply at 125 C: the noise bench gives 2.07 +- 0.10 mK over 200 model conversions and 2.09 mK as its deterministic estimate (extracted op-amp, bridge and drive, other blocks schematic). Every other point meets it, the nearest being ss_cold, -40 C at 1.86 mK.

The bridge's own noise is close to the budget's figure there. Folded over the odd harmonics it is 324 fA/rtHz at the virtual ground, which alone would give about 1.75 mK against the budget's 1.72 mK. The difference is the op-amp. Its input-referred voltage noise drives current into the capacitance at the virtual ground, so its share grows in proportion to frequency (51 fA/rtHz at 500 kHz, about 1.0 pA/rtHz at 15.5 MHz and 3.4 pA/rtHz at 31.5 MHz), while the demodulator folds harmonic n with a weight of 1/n^2. Each harmonic up to the op-amp's unity-gain frequency therefore adds about as much as the fundamental, and the folded total is 377 fA/rtHz, where the budget's 0.30 mK for the op-amp counted only its noise through the bridge's own admittance.

Three changes were tried (signoff/attempts, resolution 1 to 3), and none is kept.

======================================  ====================  =============================================
Change                                  ss_cold, 125 C        Why it is not kept
======================================  ====================  =============================================
op-amp bias current x 1.5 (sirta_bias)  1.995 +- 0.100 mK     phase margin 19.9 deg at ss_cold, 125 C
demodulator switches 4 to 2 um          1.957 +- 0.098 mK     the folded noise did not fall (377.45 fA/rtHz)
harmonic sum weighted by the transfer   3.98 +- 0.20 mK       misses at five of the six points
======================================  ====================  =============================================

A larger bias lowers the op-amp's noise as expected (50.6 to 42.1 fA/rtHz at 500 kHz), but the loop cannot take the higher GBW. At 1.5 times the current GBW is 47.5 MHz at ss_cold and the phase margin falls from 56.2 to 19.9 deg at 125 C, and a smaller bias is ruled out by the 25.7 MHz GBW at ss_cold, -40 C. The schematic blocks hang only about 50 fF a side on the virtual ground, worth about 1 fA/rtHz, so the second change left the density where it was, and its lower figure comes from the seeded conversions and the quantization term, which shift with any change to the chopper's model parameters. Both passes lie within the figure's own uncertainty.

The third change shows that the bench's figure is optimistic (see the note on the harmonic sum). Weighted by the current that reaches C_int, the op-amp's folded share at ss_cold, 125 C is 682 fA/rtHz against 191 fA/rtHz in the flat sum, most of it from a resonance of the closed loop near 35 MHz. A fix therefore needs the drawn op-amp: less input voltage noise at 20 to 60 MHz and a better damped differential loop, which this work did not change. The row stays on the pending list.
