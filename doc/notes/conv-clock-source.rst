Sine-wave clock source stepping over clock edges
================================================

A pulse source on CLK sets a breakpoint at each corner of its edges, and ngspice restarts after a breakpoint with a tenth of the step before it, so each CLK edge costs about 14 time points while the step climbs back. A sine wave squared by four bench inverters has no breakpoints, and it cut the 20 us profile of conv from 8,419 to 3,750 time points.
The whole-modulator run with that clock then gave a bitstream mean of 0.453 instead of 0.484 and P1 pulses that toggled on every clock edge, and the retime flops alone showed latch nodes at mid-supply alternating from one time point to the next. ngspice had taken a 10 ns step straight across a CLK edge, because the clock nets hold too little charge for the truncation-error check to catch the step, and the trapezoidal rule then rang on the floating nodes.
The pulse source was kept, so every CLK edge is a breakpoint that the solver must land on.
