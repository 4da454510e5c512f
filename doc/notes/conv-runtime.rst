Whole-modulator transient over its time budget
==============================================

The first run of conv took more than 10 minutes for the 166 us transient.
The control logic's XSPICE bridges make ngspice reduce trtol from 7 to 1 for the whole circuit, which raised the number of time points by about 70 %.
The deck now sets xtrtol = 7 and a 10 ns maximum step, and the run takes about 6 minutes alone on the machine (357 s of analysis at tt, against 558 s with trtol 1). In CI, with seven whole-modulator runs side by side on eight cores, each took 8.7 to 11.7 minutes.
The two settings gave 31 and 32 ones in the 64 cycles at tt (mu 0.485 and 0.500), which is the one-count spread to expect of a modulator whose state is perturbed by the time step.
Note that the mismatch between ngspice's rejected steps and Icarus, which can't step back, then shows as "time reversal" messages of under a nanosecond at some corners; the command benches count them and fail a run only above 5 ns, because every logic output is retimed at least half a CLK period later.

Counts against the first transistor-level cut
---------------------------------------------

The whole-modulator transient was to lose two thirds of its time points and device evaluations.
It lost a third of its device evaluations and none of its time points. The counts come from
ngspice's statistics (``.option acct``) of conv at tt, 27 C, over the same 166.45 us, and the
transistor count from the flattened netlist, MOS capacitors included.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - Iterations
     - Transistors
     - Device evaluations (iterations times transistors)
   * - first cut (six kit flops in sirta_retime, first op-amp, dummy chopper on DRV)
     - 72,247
     - 302,495
     - 416
     - 125.8 million
   * - static transmission-gate flops in sirta_retime
     - 75,668
     - 282,010
     - 321
     - 90.5 million
   * - op-amp with its chopper inside, DRV's copy of the clock inverters (schematic op-amp)
     - 75,932
     - 282,629
     - 301
     - 85.1 million
   * - this release, with the drawn op-amp extracted
     - 75,679
     - 283,484
     - 301
     - 85.3 million (0.68 of the first cut)

The drawn op-amp's extraction first held 1,091 capacitors, 847 of them couplings under 1 fF
(159 fF in all), which filled the op-amp's block of the circuit matrix. Over the first 20 us of
conv at tt, alone on the machine, the analysis took 36.7 s with them and 29.6 s once every coupling
under 1 fF was split to VSS at both of its nodes (layout/extract.py), with the same time points
(8,829 and 8,835) and iterations (33,254 and 33,290).

The time points are set by the clock, not by the circuit. ngspice restarts after every
breakpoint with a tenth of the step before it, and a pulse edge sets two breakpoints 0.2 ns
apart. A run has about 53 points a CLK period, and from 4 to 20 us 37 of them fall within 5 ns
after its two edges: four on the source's ramp, some eight while the retime flops and clock
buffers switch, and six while the step grows back to the 10 ns limit. A 20 ns limit took only
6 % of the iterations off the same 20 us. A clock source without breakpoints halved the points
and gave a wrong bitstream (see the note on the sine-wave clock source), so the edges stay and
the target of a third is not reached.

The time-outs follow the CPU time instead. On this machine conv at tt took 12.1 CPU-minutes
(717 s of analysis, with the drawn op-amp extracted), and its bench allows
60 minutes. mod runs its two temperatures one after the other, 60 minutes each and 120 for the
whole, and drift its three supplies one after the other within 40.

CI on a clean clone (make test through .ci/run, 8 cores, with the drawn op-amp extracted and the
bridge's mismatch samples at every corner) took 2,068 s of wall time and 156.0 CPU-minutes, against
the aims of 30 minutes and 150 CPU-minutes. The seven whole-modulator transients take 85 of those
CPU-minutes (ngspice's own analysis times, 612 to 866 s each with eight runs side by side), the two
drift benches, one in each configuration that holds the supply_drift row, about 36 minutes of run
time, and the front end's eight mismatch samples about 14. The same
CI took 184.2 CPU-minutes with the op-amp's small couplings in place, and 150.9 once they were
grounded, before the bridge's mismatch samples ran at ss_cold and ff_hot as well as at tt.

Once the trim, noise and flow benches joined them and opamp_loop took its phase margin by double
injection, CI took 187.0 CPU-minutes and 42.2 minutes of wall time on 8 cores. The seven
whole-modulator transients ran 672 to 1038 s each (113 minutes in all) beside the new benches, up
from 612 to 866 s, and the front end's mismatch samples left CI (make mismatch). A cold mod
transient took 17.3 minutes there, so mod gave each deck 75 minutes and the bench 150.

In the CI run of 2026-12-21 (197.2 CPU-minutes, 43.2 minutes of wall time) the mod transients took
15.4 to 19.5 minutes each (ngspice's elapsed time), a corner of mod up to 37.3 minutes and conv
17.2 minutes with its edge script. mod now gives each deck 80 minutes and the bench 160, and conv
allows 70.
