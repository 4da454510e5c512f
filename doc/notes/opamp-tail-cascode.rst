Common-mode loop through the op-amp inputs
==========================================

With the first stage's common mode held by a feedback loop instead of diode-connected loads, the return ratio of the output CMFB (opamp_loop, ff_hot, -40 C) began at +5 deg at 10 kHz, passed +189 deg at 100 kHz with 36 dB of gain and crossed unity at 1.7 MHz, so the bench printed a margin of 454 deg. The loop was only stable with the output CMFB closed. The operating point of opamp_loop also failed to converge at several corners, and it settled in states with both outputs and both inputs near 0.2 V.

The cause was a positive common-mode loop through the inputs. The integrator ties the input common mode to the output common mode, the tail node follows the inputs, and the tail current then moved with the tail's drain voltage through its output conductance (gm/gds of 140). A higher output common mode raised the tail node, cut the tail current, lowered the Miller nodes and raised the outputs further.

The tail now has a cascode (XMTC, gate from a diode on VDD that leaves 0.15 V across XMT at ss, -40 C, 1.6 V), and the first stage's common mode steers a part of the tail current (XMTV) against fixed, replica-biased loads. The CMFB margin is 90 to 108 deg at every corner and temperature, and the operating point converges. A node set in opamp_loop starts the solver near the intended state.
