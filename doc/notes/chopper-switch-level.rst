Demodulator edge taken where its gates cross VDD/2
==================================================

drift took the demodulator's edge where the rising CKP crossed VDD/2. Each transmission gate of sirta_chopper passes the virtual ground at 0.5 V, where the PMOS sees at most 0.5 V of source-gate voltage against a threshold of 0.89 (ff) to 1.00 V (ss) and stays off, so the gate conducts through its NMOS alone. That NMOS, with its body at VSS, turns on and off where the gate reaches 0.5 V plus its threshold with body effect: 1.270 V (ff), 1.300 V (tt) and 1.328 V (ss) at 27 C, read from the kit's model at that bias by drift. At 1.6 V this is 83 % of the swing, so a rising edge crosses it late and a falling one early, by amounts that change with the supply. The demodulation follows the middle of each switch window, so drift now takes both edges of CKP and CKN at the switching level, refers them to the middle of the DP and DN windows at VDD/2, and prints that skew beside the old one.
