Op-amp start-up through both latched states
===========================================

In the int1_step circuit with the reset held from power-up, the op-amp passes through both latched states before it settles. At ss, 1.6 V, -40 C both outputs stay near ground with the Miller nodes at 0.89 V until 3.5 us, while the gates of the first stage's loads (6 pF) are still charging from their 3.5 uA replica. Once the loads conduct, the Miller nodes fall to ground and the outputs rise to VDD, where the sinks of the output CMFB pull them back by 7.5 us (the recovery of the latch-high note). The Miller nodes then climb back to their reference while the loop rings at about 10 MHz, and the op-amp has settled at 13 us. At tt it settles in 11 us and at ff_hot, 125 C in 8 us.

The modulator resets for 16 drive cycles (32 us) after power-up, so it starts settled. int1_step and the opamp_design step run now reset for 16 us before the first free cycle, because with 8 us the ss_cold run measured a 234 mV input step that came from the unsettled op-amp. A faster start-up (larger bias currents on the first stage's gate nodes, a clamp on the Miller nodes' common mode) is left for the next revision.
