Extracted drive slower than the chopper driver
==============================================

With the drive drawn and extracted, DP and DN carry 73 fF of straps and plates, PA2 and NA2 32 fF of gate bars, and the first nodes 3 to 7 fF, none of which the chopper driver's schematic copy had. DP then lagged CKP by 120 ps (tt) and 149 ps (ss_cold) at 1.6 V, and the skew at the switching level moved 86 and 116 ps/V (drift in sirta_drive's configuration, front end with the op-amp's clock load in place of its second chopper). The chopper driver now carries the extracted wiring as MIM dummies, node for node, with each coupling across an inverter counted twice on its input. The first sizing read the MIM model's edge term as a shrink, where it grows each side by 0.15 um, and overshot: REF lagged by 43 and 95 ps. Sized right, the skew at the switching level is 1.9 ps (tt) and 31 ps (ss_cold) at 1.6 V and moves 1.2 and 22.9 ps/V. The dummies follow the cap corner and the extracted wiring does not, which leaves REF 30 ps late at ss_cold. Once the chopper is drawn as a copy of the drive's chain, its own wiring replaces these dummies.
