OTA input pair out of headroom with standard-threshold PMOS
============================================================

The first OTA used sky130_fd_pr__pfet_01v8 for the input pair and the CMFB pairs.
With the gates at VCM (0.5 V), these devices need a source-gate voltage of 1.13 V at tt and 1.19 V at ss, -40 C, for 10 uA in W/L = 16, so the tail node would sit above a 1.6 V supply.
The input pair, the CMFB pairs and every PMOS mirror device were changed to sky130_fd_pr__pfet_01v8_lvt, which needs 0.64 V at tt and 0.79 V at ss, -40 C.
The tail now keeps about 0.3 V at 1.6 V, ss, -40 C.
