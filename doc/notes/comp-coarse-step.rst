Comparator decisions flipped by coarse transient steps
======================================================

The first StrongARM regenerated in about 50 ps.
With a maximum transient step of 0.1 ns (and of 2 ns, as in the whole-modulator bench), ngspice returned inverted or missing decisions at ff_hot for inputs of 1 and 10 mV, while a 20 ps step gave the right ones.
A 35 fF MIM capacitor was added on each of the four internal nodes and the tail switch was made narrow and long (W = 1 um, L = 0.5 um), which stretches the decision to 3.6 to 13 ns.
The decisions are now right at tt, ss_cold and ff_hot with a 2 ns maximum step, and the clock-to-Q delay still fits well inside the 62.5 ns before the bit is taken.
