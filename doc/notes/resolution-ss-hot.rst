Resolution at ss_cold, 125 C
============================

The resolution row misses at the ss_cold corner's process and supply at 125 C: the noise bench gives 2.07 +- 0.10 mK over 200 model conversions and 2.09 mK as its deterministic estimate (extracted core, estimates from .noise). Every other point meets it, the nearest being ss_cold, -40 C at 1.86 mK.

The bridge's own noise is close to the budget's figure there. Folded over the odd harmonics it is 324 fA/rtHz at the virtual ground, which alone would give about 1.75 mK against the budget's 1.72 mK. The difference is the op-amp. Its input-referred voltage noise drives current into the capacitance at the virtual ground, so its share grows in proportion to frequency (51 fA/rtHz at 500 kHz, about 1.1 pA/rtHz at 15.5 MHz and 3.5 pA/rtHz at 31.5 MHz), while the demodulator folds harmonic n with a weight of 1/n^2. Each harmonic up to the op-amp's unity-gain frequency therefore adds about as much as the fundamental, and the folded total is 377 fA/rtHz, where the budget's 0.30 mK for the op-amp counted only its noise through the bridge's own admittance.

The figure depends on where the sum stops. Stopped at the 31st harmonic it would be 341 fA/rtHz and about 1.84 mK. The bench sums to the 63rd (31.5 MHz, near the op-amp's unity-gain frequency) because the op-amp still holds the virtual ground up to there. A fix needs less op-amp current noise at the virtual ground at tens of MHz, that is less voltage noise or less capacitance at the op-amp inputs, and it belongs to the drawn op-amp, which this work did not change. The row stays on the pending list with this figure.
