Input pair out of saturation when hot
=====================================

With the input pair's well tied to its source, the pair's gate-source voltage fell to about 0.36 V at 125 C, so the tail node sat near 0.86 V while the NMOS loads held X at 0.71 V. The pair was left with 0.15 V (tt) and 0.10 V (ff) from drain to source and the first-stage gain collapsed. The pair's well was moved to VDD. The body effect raises the tail by about 0.15 V when hot and costs less than 0.1 V at ss, -40 C, where the tail keeps 0.32 V at 1.6 V. The pair now keeps at least 0.26 V at every corner and both temperatures.
