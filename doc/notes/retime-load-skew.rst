DRV-to-REF skew moving with supply
==================================

In the first whole front end the REF buffer of sirta_retime drove the inputs of two chopper driver chains while the DRV buffer drove one drive chain.
The heavier load slowed REF more at low supply, and the DRV-to-REF skew moved 258 ps/V (drift, tt), against 55 ps/V in the supply-drift budget.
sirta_afe then hung a dummy sirta_chopper on DRV, so both buffers saw two equal chain inputs, and the skew moved 27 ps/V.
Both figures were read on edges that the simulator crossed in 0.2 ns steps.

With the op-amp's output chopper inside the op-amp, REF drives one chopper chain and the op-amp's clock inverter pair, and the dummy chopper would leave DRV the heavier.
sirta_afe now hangs on DRV a copy of that inverter pair with its four switch gates, whose channels sit on VSS.
On the op-amp that is still in place, whose REF drives two chains, the skew at the switching level moves 64 (tt), 89 (ss_cold) and 47 ps/V (ff_hot) (drift, schematic, fine steps), which is the load difference that the new op-amp removes.
In a scratch front end with the op-amp's clock load in place of its second chopper it moves 7.2, 6.4 and 7.3 ps/V.
