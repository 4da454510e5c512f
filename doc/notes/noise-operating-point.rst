Noise bench: the front end's operating point
============================================

The front end with an inductor across each C_int has no direct Newton solution: ngspice needs gmin and source stepping, about 4 s at tt, and it does so again for every .noise and .ac because each analysis solves its own operating point. The first deck ran six analyses and took about 35 s of CPU time, more than half of the bench's budget before any model conversion. The bench now finds the operating point once, with the stepping, in a short deck of its own, and passes every node voltage away from the rails to the main deck as a nodeset. The main deck's operating points (a balance check in each REF state and three noise analyses) then take a few Newton steps each, it takes the input-referred density from ngspice's own inoise rather than from separate .ac runs, and the two decks need about 9 s together at tt, 125 C.

Turning the stepping off to save time is not an option. ngspice then falls back to a transient operating point, which at tt, 125 C landed with the op-amp outputs at 1.74 V and the inputs at 1.13 V, a latched integrator whose noise means nothing. The deck therefore prints the integrator's balance first (differential output, output and input common mode against VCM) and the bench stops when it is off.
