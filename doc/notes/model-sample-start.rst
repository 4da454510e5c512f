Model characterisation on mismatch samples
==========================================

The model's amplifier deck (the first integrator as opamp_loop builds it, beside the OTA in unity
gain) found its operating point by source stepping from the cold end at every corner without
mismatch, but fell back to ngspice's transient operating point on tt sample 1 and ss_cold sample 2
of the trim bench. The characterisation refuses such a point, so those samples gave no figure.

The integrator and the OTA are independent circuits with their own supplies, and each finds its
point alone on tt sample 1, while source stepping of both at once does not. The starting point is
now found for each part apart, first from the cold end by source stepping, then with a short gmin
ramp handed over to source stepping, then both again from the middle of the range, and the two
sets of nodesets are joined. tt sample 1 now converges (peak error after trim 0.100 C).

ss_cold sample 2 still fails in every one of those starts, and also with 50 source steps. It stays
without a figure in the trim bench, and temp_error stays on the pending list for it.
