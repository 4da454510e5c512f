Bridge resistor width and substrate load
========================================

With 2 um wide res_generic_po segments, the poly-to-substrate capacitance of each resistor (0.55 pF, from the kit's parasitic cap_p2ps at 0.106 fF/um^2) moved the bridge phase by about -4 deg at tt and by -5.2 deg at ss, 125 C.
The ideal-modulator bitstream mean computed from the simulated bridge current then reached 0.917 at ss, 125 C, above the 0.9 limit of the specification.
Because the substrate load scales with the square of the width at a fixed resistance, the segments were narrowed to 1 um (16 segments of 78.34 um per resistor, 0.13 pF per resistor).
The poly CD term grows at 1 um, which raises the phase at ff, so the two effects partly cancel.
The bridge_phase testbench then gives a mean of 0.156 at ff, -40 C and 0.839 at ss, 125 C (schematic, drive and bridge only).

The schematic no longer carries these estimates, because a device that the layout lacks fails LVS.
The drawn bridge is simulated from its own extraction, whose figures are in the note on the extracted bridge margin, and its segments are now 0.8 um wide for the reason given there.
