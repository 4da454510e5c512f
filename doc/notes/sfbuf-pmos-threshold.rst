Follower shift with the standard PMOS
=====================================

The first followers used sky130_fd_pr__pfet_01v8 at L = 0.5 um, and the DC check showed a level shift of 1.06 V at -40 C and 0.79 V at 125 C with the well tied to the source. That leaves no room for the current source at 1.6 V: BP sat 36 mV below VDD at tt, -40 C and 1 mV below it at ss. The standard PMOS also needed 1.29 V of gate drive in the IB diode, which pulls IB below the 0.35 V compliance of the bias mirror. The followers, their current sources and the IB diode were moved to sky130_fd_pr__pfet_01v8_lvt. The shift is now 0.61 V at ss, -40 C and 0.14 V at ff, 125 C, and the current source keeps 0.29 V at 1.6 V, ss, -40 C with 0.7 V at the input. The same threshold rules out the standard PMOS for the op-amp input pair at 0.5 V input common mode.
