Miller capacitor type
=====================

The first op-amp used MIM Miller capacitors. The kit's cap corner moves the MIM by about 11 % in the same direction as the res corner moves R_B (both high at ss_cold), so at ss_cold GBW lost both factors at once. The kit does not vary gate oxide across its corners, so Cc is now two inverted NMOS capacitors in series, their gates lifted to VDD through a high_po resistor, and GBW follows gm alone. The spread that remains comes from R_B itself (res corner and temperature coefficient) and from the non-dominant pole moving with temperature.
