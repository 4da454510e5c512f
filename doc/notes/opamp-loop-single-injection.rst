opamp_loop: single injection at the op-amp input
================================================

opamp_loop broke the first integrator's differential loop between YP and INP (and YN and INN) with one series voltage source on each side and read the loop gain as T_v = -(v(YP) - v(YN))/(v(INP) - v(INN)). That ratio is the loop gain only where the impedance looking into the op-amp inputs is far above the impedance of the bridge side at YP and YN. Near the loop's unity-gain frequency the two are comparable, because the op-amp's input is about 1.7 pF between INP and INN, so T_v read the phase margin 38 to 43 deg high. The row opamp_pm passed on that reading while the loop itself rings with a Q of about 4 at ss_cold, 125 C (see the note on the first-integrator loop by double injection).

Fix
---

The deck now measures the loop by Middlebrook's double injection ("Measurement of loop gain in feedback systems"). Each of the four REF and P1 states has two AC runs at the break. The first is the voltage injection as before. The second sets VINJP and VINJN to zero and drives a differential current into YP and YN (IINJP and IINJN, 0.5 A and -0.5 A, zero in every other run). With i_b = i(VINJP) - i(VINJN), the deck forms

.. math::

   T_i = -\frac{1 + i_b}{i_b}, \qquad T = \frac{T_v T_i - 1}{T_v + T_i + 2}

and reads the phase margin at the first unity crossing of T. pm_deg is the worst of the four states. The deck also prints single_pm_deg (T_v's phase margin, the old pm_deg) and gm_db (T's gain margin at its first fall through -180 deg), both for the record only. gbw_mhz and cm_pm_deg are measured as before. The two current sources add no load and are zero in the voltage-injection and CMC runs, so those figures are unchanged to every printed digit.

No circuit was changed. tests/test_int1_rebuild.py counts IINJP and IINJN among the bench's own sources. loop_check now takes the two sources from opamp_loop instead of adding its own.

Figures
-------

The sirta rows come from `signoff sim signoff/sirta.toml opamp_loop --corner ss_cold` (extracted op-amp, drive and bridge, other leaves from their schematics), before and after the change. The sirta_opamp rows come from `signoff sim signoff/sirta_opamp.toml opamp_loop --corner tt` (extracted op-amp) after the change, where single_pm_deg stands for the old reading. Each figure is the worst of the four states.

=============  =======  =======  ==========  ==========  =========  =========  ==========
Configuration  Corner   Temp     PM before   PM after    GM after   GBW        CM PM
                                 (single)    (double)
=============  =======  =======  ==========  ==========  =========  =========  ==========
sirta          ss_cold  -40 C    69.8 deg    31.4 deg    8.9 dB     25.7 MHz   84.9 deg
sirta          ss_cold  125 C    56.2 deg    16.9 deg    4.4 dB     31.2 MHz   93.9 deg
sirta_opamp    tt       -40 C    74.6 deg    31.8 deg    8.7 dB     33.0 MHz   93.7 deg
sirta_opamp    tt       125 C    59.5 deg    18.0 deg    4.7 dB     35.9 MHz   95.3 deg
=============  =======  =======  ==========  ==========  =========  =========  ==========

These match loop_check's figures at the same points to 0.1 deg and 0.1 dB. The row opamp_pm now misses its 55 deg limit at every point that was run, by 23 to 38 deg.

One run of the deck (ss_cold, 125 C, signoff/sirta.toml) took 77 and 79 s of CPU time in ngspice in two timings, against 50 and 54 s before, for one more AC run in each state.

Bench failure: plot prefixes in if
----------------------------------

Each state's voltage-injection, current-injection and CMC runs are referred to by the plot names saved from $curplot, not by fixed acN names, so that another run cannot shift them. The first version compared the states with lines such as `if {$vrun_lh}.fol_lh < fol`. let expands such a prefix, but if does not, so every comparison only warned that the vector was missing, and signoff voided both runs. The deck now copies each state's figures into the last plot with let and compares them there. A failed measure leaves its vector undefined, so its copy stops the run instead of passing on an old value.
