Op-amp operating points for the model's parameters
==================================================

The model's op-amp parameters come from the integrator of opamp_loop, at every temperature of a characterisation. Its operating point does not converge by gmin stepping, and source stepping takes about 760 Newton iterations (0.9 s of analysis at tt), which every ``ac`` repeats. The first version ran one operating point with REF high and one with REF low at each temperature, and at -40 C the REF-low point fell back to ngspice's transient operating point. That run gave 1.28 mV between the op-amp inputs where the true point (source stepping, run alone) gives 1e-12 V, so the offset in step with REF read 0.68 mV on a circuit without mismatch.

Three changes fixed it:

- A first run reaches one operating point by source stepping at the coldest temperature of the range and writes every node voltage. The run at each temperature holds the previous one's node voltages as nodesets, from the coldest up through the middle to the hottest, and then converges in about ten Newton iterations. The coldest point is the one that converges from nothing at every corner: at ff_hot's process and supply, the operating points at 42.5 and 125 C fell back to transient ones (0.83 and -0.57 mV between the inputs) and the one at -40 C converged. Nodesets that left out the nodes near either rail did not converge, even in the same REF state and temperature. One set of nodesets for the whole range did not hold either: at tt, with the -40 C point's nodesets, the run fell back at 59 C and settled 17 mV off balance at the Miller nodes at 92 C. A dc sweep of the temperature does not carry one point's solution to the next, and every point of it fell back at ff_hot.
- The offset in step with REF is taken from the REF-high point alone: the second stage's input offset is the Miller nodes' difference plus the output difference over A2, and it reaches the op-amp inputs divided by A1. On one mismatch sample (seed 7, tt, 27 C, drawn cells from their extraction and the rest from schematics) the two-state difference gave -1.20 uV and the Miller-node figure -1.11 uV.
- Every characterisation deck fails when an operating point falls back to a transient one, because its latches and keepers can settle anywhere.

``reset`` reloads the whole netlist (about 1.3 s for this circuit), so the temperature is changed with ``option temp`` alone, which gives the same bridge admittance as a reset to all ten printed digits, and each block sets its own sources.
