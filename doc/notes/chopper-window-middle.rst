Bridge phase referred to the rising REF edge
============================================

drift referred the bridge current's phase to the rising CKP edge at VDD/2. The retime buffer's hvt PMOS makes DRV and REF rise in about 0.5 ns and fall in 0.2 ns (20 to 80 %, tt, 1.6 V), and the chains pass part of that on, so the middle of each switch window sits 81 ps ahead of the rising edge at 1.6 V and 29 ps at 2.0 V (ss_cold). The bridge current follows the middle of the DP and DN windows, and the demodulation the middle of the switch windows, so a phase taken against the rising edge alone moved by the difference, 0.009 deg from 1.6 to 2.0 V or 0.68 degC/V, which the demodulator never sees. drift now refers the phase to the middle of the switch windows at the switching level. On the same waveforms (front end with the op-amp's clock load in place of its output chopper, schematic, ss_cold, fine time steps) the phase slope from 1.6 to 2.0 V was 0.14 degC/V against the rising edge and 0.53 degC/V against the window middles.
