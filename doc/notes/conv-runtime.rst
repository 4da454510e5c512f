Whole-modulator transient over its time budget
==============================================

The first run of conv took more than 10 minutes for the 166 us transient.
The control logic's XSPICE bridges make ngspice reduce trtol from 7 to 1 for the whole circuit, which raised the number of time points by about 70 %.
The deck now sets xtrtol = 7 and a 10 ns maximum step, and the run takes about 6 minutes alone on the machine (357 s of analysis at tt, against 558 s with trtol 1). In CI, with seven whole-modulator runs side by side on eight cores, each took 8.7 to 11.7 minutes.
The two settings gave 31 and 32 ones in the 64 cycles at tt (mu 0.485 and 0.500), which is the one-count spread to expect of a modulator whose state is perturbed by the time step.
Note that the mismatch between ngspice's rejected steps and Icarus, which can't step back, then shows as "time reversal" messages of under a nanosecond at some corners; the command benches count them and fail a run only above 5 ns, because every logic output is retimed at least half a CLK period later.
