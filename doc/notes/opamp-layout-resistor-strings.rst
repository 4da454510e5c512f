Op-amp resistors as strings of pieces
=====================================

The op-amp's res_high_po resistors are too long for one row, so each is drawn as a string of equal pieces joined head to head on met1, and Magic extracts one device per piece. The kit's model gives every instance one head resistance (345.8 ohm um over the effective width, 718 ohm at 0.35 um and 221 ohm at 1.41 um) and 0.247 um of extra body length. A string of pieces therefore simulates higher than one instance of the summed length. Drawn as 16 pieces of 25 um, the 400 um gate resistors XRGA and XRGB come to 414 kohm by the model's own expressions at tt, against the schematic's 400 kohm (3.6 % high), and the 1.41 um strings came out 3.4 % high.

The schematic now holds each such resistor as its string, piece for piece, with the pieces' length chosen so that the string has the former single resistor's value at tt (16 pieces of 24.15 um for XRGA and XRGB, 8 for XRMA and XRMB, 10 pieces of 24.2 um for XRCN). The resistors of W = 1 um, a width that the kit's Magic rules do not extract, became 1.41 um wide at the same resistance. XRLD is sixteen pieces of exactly XR3's size in series, so the load reference follows the loads' own resistors head for head.

The design bench (opamp_design) splits the op-amp's noise by device name, and took the pieces of XRGA, XRGB, XRMA and XRMB for first-stage devices, which read the second stage's noise at 100 Hz as 756 nV/rtHz. It now counts a piece under its string's name, and gives 776 nV/rtHz at tt against 823 nV/rtHz before the layout's changes to the schematic. Most of that difference is the noise of the common-mode sinks XM7P and XM7N, 7 % lower than before.
