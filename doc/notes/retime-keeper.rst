Retime flop keeper too strong at ss, -40 C
==========================================

sirta_retime was redrawn from the kit's dfxtp_1 and buf_2 cells (183 transistors for six flops) as one transmission-gate master-slave flop per output with a shared pair of clock inverters and a buf_2-sized output stage (88 transistors), to cut the whole-modulator transient's device evaluations.
Its first version held each latch node with a weak inverter of W = 0.42 um, L = 1 um, and its transmission gates had equal NMOS and PMOS widths.
At ss, 1.6 V, -40 C the master node settled at 0.56 V when a one was written, because the keeper's NMOS won against the narrow PMOS of the gate, and the flop never captured a one (a scratch testbench of the retime alone with D moving 0.3 ns after each CLK edge).
The keepers were lengthened to L = 4 um and the gates' PMOS widened to 0.84 um. The same testbench then captured the right value on every edge at tt, ss_cold and ff_hot, with 0.38 ns from CLK to DRV at tt.
