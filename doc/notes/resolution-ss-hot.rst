Resolution against its limit
============================

The resolution row misses at five of its six points. The noise bench folds, at each odd harmonic of
the drive, the noise current that reaches C_int through the demodulator, and the model's 200
conversions of 10 ms then give 2.03 and 3.00 mK at tt, 2.68 and 3.98 mK at ss_cold and 1.49 and
2.58 mK at ff_hot (-40 and 125 C, estimates from .noise, extracted op-amp, bridge and drive, other
blocks schematic, noise bench of the resolution attempts). Only ff_hot, -40 C meets the 2 mK
limit.

The bridge's own noise is close to the budget's figure. Folded over the odd harmonics it is about
330 fA/rtHz at ss_cold, 125 C, which alone would give about 1.75 mK against the budget's 1.72 mK.
The rest is the op-amp. Its input-referred voltage noise drives current into the capacitance at the
virtual ground, so its share grows in proportion to frequency, while the demodulator folds harmonic
n with a weight of 1/n^2. The closed differential loop of the front end also peaks near 35 MHz
(transfer from a virtual-ground current to C_int 3.44 at 34.5 MHz at ss_cold, 125 C), and the
current that reaches C_int there is amplified by the same factor. The op-amp's folded share at
ss_cold, 125 C is 682 fA/rtHz, where the budget's 0.30 mK counted only its noise through the
bridge's own admittance at the drive frequency.

The bench's first version summed the current at the virtual ground (the charge noise divided by the
closed-loop transfer) up to the 63rd harmonic and read 2.07 mK at ss_cold, 125 C with every other
point met. That sum stops just below the loop's peak and does not converge (see the note on the
harmonic sum), so it was replaced by the current that reaches C_int, which converges by the 255th
harmonic.

Three changes were tried (signoff/attempts, resolution 1 to 3), and no design change is kept.

======================================  ====================  =============================================
Change                                  ss_cold, 125 C        Outcome
======================================  ====================  =============================================
op-amp bias current x 1.5 (sirta_bias)  1.995 +- 0.100 mK     phase margin 19.9 deg at ss_cold, 125 C
demodulator switches 4 to 2 um          1.957 +- 0.098 mK     the folded noise did not fall (377.45 fA/rtHz)
current that reaches C_int, to 255th    3.98 +- 0.20 mK       kept as the bench's method; misses at 5 of 6
======================================  ====================  =============================================

The first two were run with the first version's sum. A larger bias lowers the op-amp's noise as
expected (50.6 to 42.1 fA/rtHz at 500 kHz), but the loop cannot take the higher GBW: at 1.5 times
the current GBW is 47.5 MHz at ss_cold and the phase margin falls from 56.2 to 19.9 deg at 125 C,
and a smaller bias is ruled out by the 25.7 MHz GBW at ss_cold, -40 C. The schematic blocks hang
only about 50 fF a side on the virtual ground, worth about 1 fA/rtHz, so the second change left the
density where it was, and its lower figure came from the seeded conversions and the quantization
term, within the figure's own uncertainty.

A fix needs the drawn op-amp: less input voltage noise at 20 to 60 MHz and a better damped
differential loop. The row stays on the pending list with these figures.
