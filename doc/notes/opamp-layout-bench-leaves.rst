opamp_loop in the op-amp's own configuration
============================================

The first full run of signoff/sirta_opamp.toml measured nothing: ngspice stopped at the bias instance with "unknown subckt", because that configuration lists sirta_opamp alone while benches/opamp_loop.sp took every other leaf from the configuration that lists them all.

The deck now includes the schematics of sirta_bias, sirta_chopper, sirta_sfbuf and sirta_ota, and the project's extractions of sirta_drive and sirta_bridge, which are what the configuration with every leaf simulates for those two. A configuration drops a deck's own copy of a cell that it lists, so both configurations run the same circuit apart from the op-amp, which is the schematic in one and the extracted layout in the other.
