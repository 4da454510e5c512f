Latch-up taps in the op-amp rows
================================

The first draw of sirta_opamp had one tap column at the outer end of each half-row. KLayout's deck passed it, but Magic's full rules reported 205 LU.3 errors (P diffusion more than 15 um from an N tap) and 115 LU.2 errors (N diffusion more than 15 um from a P tap), because the tail, pair and cascode rows run some 50 um from the axis to their outer ends.

Each half-row now starts with a tap column at the axis and ends with one at its outer end, and a further column is placed wherever the diffusion would run more than 14.5 um past the last tap. A column is as tall as the row's tallest diffusion, so only the horizontal distance counts. Islands longer than 29 um cannot be reached from both sides, so the tail's 19 fingers a side are drawn as islands of 10 and 9, the pair's 32 fingers a side as two islands of 16 in the same ABBA order, and each MOS capacitor finger (L = 20 um) as an island of its own. Magic's full rules then found no error.
