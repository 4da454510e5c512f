Extracted op-amp against its schematic
======================================

The drawn op-amp loses about 7 deg of phase margin and 10 % of GBW against its schematic in opamp_loop. The schematic figures come from `signoff sim signoff/sirta.toml opamp_loop` with this layout's schematic (fingers, strings and junction areas as drawn), the extracted ones from `signoff run signoff/sirta_opamp.toml`, both with the extracted drive and bridge.

===========  ======  ==============  ==============  ==============  ==============  ==============  ==============
Corner       Temp    GBW schematic   GBW extracted   PM schematic    PM extracted    CM PM schem.    CM PM extr.
===========  ======  ==============  ==============  ==============  ==============  ==============  ==============
tt           -40 C   36.6 MHz        33.0 MHz        82.3 deg        74.6 deg        105.7 deg       93.7 deg
tt           125 C   39.6 MHz        36.0 MHz        66.6 deg        59.5 deg        106.3 deg       95.2 deg
ss_cold      -40 C   28.8 MHz        25.7 MHz        78.2 deg        69.9 deg        94.9 deg        84.8 deg
ss_cold      125 C   34.6 MHz        31.2 MHz        64.0 deg        56.2 deg        105.6 deg       93.8 deg
ff_hot       -40 C   45.7 MHz        41.5 MHz        83.6 deg        76.2 deg        107.7 deg       96.2 deg
ff_hot       125 C   45.2 MHz        41.4 MHz        68.3 deg        61.3 deg        105.9 deg       95.4 deg
===========  ======  ==============  ==============  ==============  ==============  ==============  ==============

Nearly all of the loss is wiring capacitance. With every extracted capacitor removed except the one between the supplies, opamp_loop at ss_cold gives 28.2 and 34.0 MHz and 77.0 and 63.0 deg at -40 and 125 C. The largest single part is on DA and DB, 182 and 176 fF, most of it inside the pair and cascode islands (52 fF to TAIL, 41 fF to INP and 30 fF to YA on the A side), where each contact column couples to its neighbours and to the gates beside it. Removing it raised the margin at ss_cold, 125 C by 3.6 deg, and moving the tracks and spine columns twice as far apart removed only 4 fF of it. The output nodes' wiring was worth 2.2 deg, and the input nodes' wiring 0.8 MHz of GBW at ss_cold, -40 C.

Two changes recovered a little. The output devices XM5P, XM5N, XM7P and XM7N were moved from the middle NMOS rows to the row beside the output PMOS, which shortened OUTP and OUTN and cut their coupling to GA and GB from 18 to 8 fF. XCBA and XCBB have the Miller node on the top plate, which moves about 18 fF of the bottom plate's capacitance to substrate from XA to GA. Both together, with the spine columns of the two halves mirrored, gave 56.2 deg at ss_cold, 125 C, against 55.5 deg before.

The margin at ss_cold, 125 C is therefore 1.2 deg above the 55 deg limit, and the extracted GBW at ss_cold, -40 C is 0.7 MHz above the 25 MHz that the specification asks of the op-amp.

At ff_hot, 125 C the extracted op-amp's operating points with P1 high failed gmin and source stepping and were found by ngspice's transient fallback. The fallback point held 0.3 V between the op-amp's outputs, and the bench printed an op-amp current of 403 uA and, in one run, a common-mode phase margin of 49.8 deg, against 95.5 deg at the intended point.

Nodesets on the follower outputs, CMC and the tail node (opamp_loop) now let every operating point of the bench converge by gmin stepping at every corner, and the op-amp draws 363 uA at ff_hot, 125 C.
