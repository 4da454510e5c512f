Drive inversion at transistor level
===================================

The whole modulator (sirta_afe with the control logic in Icarus) was run across drive inversions by
``make chop-afe``. The logic is built with CHOP_CYCLES = 24, so DRV is inverted for cycles 24 to 47
and RST is asserted for cycles 24 and 48. Everything else is as in conv: tt, 1.8 V, 27 C, the
reset setting, and the netlists that signoff/sirta.toml gives, which are the project's extractions
of sirta_bridge, sirta_drive and sirta_opamp and the schematics of the other blocks. The run is
not part of CI.

The loop keeps negative feedback through the inversion. The inverted half reads close to 1 - mu
of the normal half, and both agree with conv's mean of 0.531 over 64 cycles within the
quantization of a 24-cycle half.

.. list-table::
   :header-rows: 1

   * - Half
     - Cycles
     - DRV
     - RST
     - Bits (``-`` is a reset cycle)
     - Mean
   * - 0
     - 0 to 23
     - normal
     - none
     - 110011001100110101001101
     - 0.5417 (24 bits)
   * - 1
     - 24 to 47
     - inverted
     - cycle 24
     - -00110011001100101010101
     - 0.4783 (23 bits), 1 - mean = 0.5217
   * - 2
     - 48 to 49
     - normal
     - cycle 48
     - -0
     -

RST rose at 83.94 us, exactly 24 drive cycles after its release at 35.94 us, and bit_valid was low
for the bit of each reset cycle. Supply power over the run was 0.573 mW, as in conv.

The transient took 659 s of ngspice time on one core (62,361 time points, 232,718 iterations), and
the whole target 11.3 CPU-minutes with the layout step.
