Chopper driver slower than the bridge drive
===========================================

The chopper driver first carried 0.36 pF of dummy MIM on CKP and CKN, on the estimate that DP sees half a bridge resistor's substrate capacitance. A check of the chain against sirta_drive with the bridge in place put CKP 27 ps behind DP at 1.6 V and 19 ps at 2.0 V. DP reaches the resistor only through Cs, and at the edge it sees the first resistor segments, not the whole resistor. The dummy was cut to 72 fF, and CKP now lands 4 to 9 ps behind DP at every corner, moving 4 to 7 ps/V between 1.6 and 2.0 V.
