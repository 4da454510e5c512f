Model fault: slips at the input hold that the resolution does not see
======================================================================

The first candidates for the fault that moves a figure of the model were slips in the input common-mode hold of sirta_int1, run through the noise bench's front-end deck at tt, 125 C. With the gates of all four pseudo-resistors on VSS the hold added 6 fA/rtHz at 500 kHz against the bridge's 332 fA/rtHz, and with the devices a hundred times wider (42 um) the folded density rose from 380 to 388 fA/rtHz. Neither comes near the resolution limit, because the hold stays far above the bridge's 64 kohm. A quarter-width bottom device in the op-amp's bias mirror did change the noise, but the integrator then lost its balance at tt, 125 C (outputs 0.29 V apart), so the bench stops instead of printing a figure.

The fault kept is the virtual-ground wire load typed a decade too large on each side (tests/faults/vg_wire_load_decade.patch). It raises the folded density from 380 to 533 fA/rtHz at tt, 125 C, through the op-amp's voltage noise at the odd harmonics of the drive, while the loop keeps its balance. Applied to a copy of the repository, the noise bench at tt gives 2.31 +- 0.12 mK at 125 C and 1.83 mK at -40 C (1.56 and 1.32 mK without it), so the resolution row fails at tt.
