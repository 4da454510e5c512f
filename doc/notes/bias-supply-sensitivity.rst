Bias current against supply during a slow ramp
==============================================

The first constant-gm core had no cascode on the four K devices, whose source-drain voltage followed the supply one for one.
Their channel-length modulation moved the core current by about 2 % for the last 8 % of the supply, so the 1 ms ramp of the bias_start testbench settled only 43 us after the 90 % point at tt, -40 C.
A low-Vt PMOS cascode (xmpc) was placed under the K devices, with its gate one diode drop below VDD from a quarter-current branch (xmpb).
A cascode gate at GP left the K devices in triode, and a long diode for xmpb left xmpc in triode at ss, 125 C, so xmpb was sized to split the headroom (0.40 V and 0.33 V at ss, 1.6 V).
The current now moves 0.4 % in the core and 0.8 % at the outputs for the last 8 % of the supply, and the slow ramp settles before the supply reaches 90 %.
