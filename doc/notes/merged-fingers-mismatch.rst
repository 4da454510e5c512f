Mismatch of merged fingers
==========================

Magic's netlist with merged fingers gives the op-amp's input pair as one device of 32 fingers 22 um wide (M=32). The kit divides a transistor's threshold mismatch by sqrt(l * w * mult), and ngspice's M= multiplies the device without reaching mult, so in a mismatch sample every finger carried the mismatch of a single 22 um finger, all 32 the same draw, and the pair's offset was overstated by the square root of 32. The schematic's W=704, nf=32 had been right.

layout/extract.py now repeats each merged transistor's M= as mult=, and the schematics of the drive and the chopper's driver, the only ones with m=, carry mult= beside it. netgen deletes mult before it compares, so LVS is unchanged, and so are the runs without mismatch.

The front-end phase over eight mismatch samples at tt did not move with the fix (frontend, extracted op-amp, drive and bridge: sigma 2.27 C before and after), because the op-amp's offset is chopped inside it. The op-amp's schematic before it was drawn had given 1.53 C in the same bench.
