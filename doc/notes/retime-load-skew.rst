DRV-to-REF skew moving with supply
==================================

In the first whole front end the REF buffer of sirta_retime drove the inputs of two chopper driver chains while the DRV buffer drove one drive chain.
The heavier load slowed REF more at low supply, and the DRV-to-REF skew moved 258 ps/V (drift, tt), against 55 ps/V in the supply-drift budget.
sirta_afe now hangs a dummy sirta_chopper on DRV, so both buffers see two equal chain inputs, and the skew moves 27 ps/V.
