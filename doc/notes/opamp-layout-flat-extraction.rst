Op-amp extraction through unit cells
====================================

The first layout placed every island of fingers, tap column, resistor string and MIM capacitor as a cell of its own, with the n-well of the PMOS rows drawn once in the top cell. signoff's LVS, which flattens the layout before Magic extracts it, matched all 82 devices. The project's own extraction (make gds), which reads the hierarchy as it is, did not: Magic could not join the nodes that the parent gives to each unit, put bodies and drains on the wrong nets, merged CMC into VDD, and the script stopped on a netlist without a CMC net.

The top cell is now flattened before it is written, so both extractions see the same flat layout and every device inside its well. The extracted netlist matches the schematic (82 devices, 12 ports).
