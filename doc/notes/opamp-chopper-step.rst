Op-amp input step at each chopper edge
======================================

At every REF edge the output chopper joins each op-amp output to the other C_int plate, so the two outputs must swap their voltages while the integrator charge stays put. Until they have, a step of about the integrator swing appears across the op-amp inputs (130 mV a side at 1.6 V, tt) and lasts 10 to 15 ns. The first input pair (W = 100 um, L = 0.5 um, near weak inversion) was driven far out of its linear range by this step, and its recovery did not shorten as the step grew with the supply. The charge that the step pushed into the bridge therefore grew faster than the signal, and supply_drift read 2.08 degC/V at tt. Twice the tail current only brought it to 1.37 degC/V. The pair is now in strong inversion (W = 48 um, L = 2 um), Cc is smaller to keep GBW near 40 MHz, Rz is longer to keep the phase margin, and the pair's well is on its source, which keeps 0.24 V across the tail at ss_cold, -40 C, 1.6 V. supply_drift is now 0.72 degC/V at tt, and the input-referred noise at 500 kHz is about 1.7 times higher.
