Inner net names in the extracted op-amp
=======================================

The first full run of signoff/sirta_opamp.toml gave a common-mode phase margin of 49.8 deg at ff_hot, 125 C (opamp_loop, extracted layout), against 105.9 deg on the schematic. Its common-mode loop gain at low frequency was 11.5 dB in the states with P1 high, where the schematic has 31 dB, and the loop gain levelled out near -3 dB above 2 MHz instead of falling.

opamp_loop starts every operating point from nodesets on nodes inside the op-amp (xopamp.xa, xopamp.ya and their B sides), because the op-amp has latched states far from the intended one. Only the ports were labelled in the layout, so Magic named the inner nets after their shapes and the nodesets found no node. ngspice solves a fresh operating point for every AC analysis, and without the nodesets those of the common-mode measurement no longer all started from the intended state.

Every net of the layout is now labelled on its first track with the schematic's name. The extracted netlist carries those names, the nodesets apply as on the schematic, and the common-mode phase margin at ff_hot, 125 C is 95.4 deg on the extracted layout.
