Op-amp output limits for the model
==================================

The model clips the first integrator at the op-amp's differential output limits. An open-loop op-amp with +-25 mV at its input, placed in the same netlist as the integrator, made that netlist's starting operating point fail source stepping and fall back to a transient one. In a deck of its own, a dc sweep of the input from balance took 85 s for six temperatures, because every sweep point went through gmin stepping. A transient of two first integrators driven out of range by 100 uA took 6.5 s for one temperature and at -40 C had not reached the limit in 0.5 us.

The limits now come from two open-loop op-amps with opposite inputs in a deck of their own, one operating point by gmin stepping (2.4 s), in the middle of the temperature range. In the first version, which ran at every temperature, the limits at tt were 1.689, 1.714 and 1.696 V at -40, 26 and 125 C (drawn op-amp from its extraction), and the integrator stays far inside them in normal operation.
