Noise bench: the front end's operating point
============================================

The front end with an inductor across each C_int has no direct Newton solution: ngspice needs gmin and source stepping, about 4 s at tt, 125 C and 6 s at tt, -40 C, and it does so again for every .noise and .ac, because each analysis solves its own operating point. The first deck ran six analyses and took about 35 s of CPU time, more than half of the bench's budget before any model conversion. The deck now runs three noise analyses and no .ac (both REF states at the harmonics, and the low-frequency run for the second stage), and takes the transfer from ngspice's own inoise and onoise. Direct Newton iteration never converges on this circuit, so the deck lets it give up after 10 iterations (itl1) and ramps gmin in 5 steps before source stepping takes over. Each operating point then takes about 1.5 s at every corner run, and a noise run about 46 CPU-seconds at tt, -40 C, with signoff's own share.

Nodesets from a first stepped operating point did not help for long. At 125 C the later operating points then converged in a few Newton steps, but at -40 C they still needed source stepping, and with REF low and the REF-high nodesets Newton converged to a latched integrator (outputs 0.27 V apart at tt, -40 C).

At ff_hot, 125 C, gmin and source stepping both fail in each REF state. There the bench finds each state's operating point at -40 C, carries it to the middle of the range as nodesets, and starts the noise deck at 125 C from those, which converges without stepping (a direct step from -40 C to 125 C does not). That run takes about 64 CPU-seconds with signoff's own share.

Turning the stepping off to save time is not an option either. ngspice then falls back to a transient operating point, which at tt, 125 C landed with the op-amp outputs at 1.74 V and the inputs at 1.13 V, and at tt, -40 C with REF low at 0.32 V. The bench therefore refuses a run whose log shows a transient operating point, and checks in each REF state that the charge on C_int takes the test current (its transfer at 500 kHz within 30 % of 2/(omega C_int)), which a latched integrator does not.
