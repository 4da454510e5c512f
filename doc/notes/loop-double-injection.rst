First-integrator loop by double injection
=========================================

The first integrator's differential loop has far less margin than opamp_loop reports. Measured on the same circuit with a double injection, its phase margin is 31 to 32 deg at -40 C and 17 to 19 deg at 125 C, and its gain margin is 8.2 to 8.9 dB at -40 C and 4.4 to 4.8 dB at 125 C. opamp_loop reads 56 to 76 deg at the same points.

Method
------

loop_check (benches/design.toml) takes opamp_loop's circuit as it stands, with its bridge, drive, bias, follower and second-integrator load and its nodesets, and breaks the loop at the same place, between YP and INP and between YN and INN. Two AC runs are made in each of the four REF and P1 states. The first drives the series sources VINJP and VINJN with 0.5 V and -0.5 V, which is opamp_loop's own injection. The second leaves them at 0 V and injects 0.5 A into YP and -0.5 A into YN. From the differential voltages and currents at the break, the loop gain is

.. math::

   T_v = -\frac{v_{YP} - v_{YN}}{v_{INP} - v_{INN}}, \qquad
   T_i = \frac{i_{inj} - i_{YP \to INP}}{i_{YP \to INP}}, \qquad
   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

following Middlebrook's double injection ("Measurement of loop gain in feedback systems", 1975). T does not depend on the impedances on either side of the break. T_v alone is opamp_loop's reading, and it is exact only where the impedance looking into the op-amp inputs is far above the impedance on the YP side.

The bench prints, for each state and as the worst of the four, the unity-gain frequency of T, the phase margin at every unity crossing, the gain margin at every -180 deg crossing below unity, and the peak of 1/(1 + T). It also prints opamp_loop's figures from the same runs (the op-amp's unity-gain frequency and the phase margin of T_v). The op-amp, drive and bridge are taken from their extractions and the other leaves from their schematics, as in the sign-off configuration.

The formula and the bench's own sign conventions are tested in tests/test_loop_check.py on a differential transconductor loop whose input is loaded by 2 kohm and 2 pF. There the double injection matches the transconductor's return ratio within 1e-4 from 1 kHz to 10 GHz, while T_v alone is off by more than 50 %.

Results
-------

All figures are from loop_check runs (`signoff sim benches/design.toml loop_check --corner C --at temp=T`) on the extracted op-amp, drive and bridge. Each is the worst of the four REF and P1 states, which differ by under 0.2 deg and 0.1 dB. The opamp_loop columns are the figures of its last recorded CI on the extracted op-amp.

===========  ======  ===========  ==========  ==========  ========  =========  ========  ==================
Corner       Temp    GBW          Loop unity  PM          PM        GM         -180 deg  Peak of 1/(1 + T)
                     opamp_loop   gain        opamp_loop  double    double     crossing
===========  ======  ===========  ==========  ==========  ========  =========  ========  ==================
tt           -40 C   33.0 MHz     37.4 MHz    74.6 deg    31.8 deg  8.7 dB     67.3 MHz  2.41 at 45 MHz
tt           125 C   35.9 MHz     38.8 MHz    59.5 deg    18.0 deg  4.7 dB     52.8 MHz  3.97 at 42 MHz
ss_cold      -40 C   25.7 MHz     28.2 MHz    69.8 deg    31.4 deg  8.9 dB     51.6 MHz  2.41 at 34 MHz
ss_cold      125 C   31.2 MHz     32.7 MHz    56.2 deg    16.9 deg  4.4 dB     43.7 MHz  4.23 at 35 MHz
ff_hot       -40 C   41.4 MHz     47.7 MHz    76.2 deg    30.8 deg  8.2 dB     82.9 MHz  2.51 at 56 MHz
ff_hot       125 C   41.4 MHz     45.2 MHz    61.3 deg    18.5 deg  4.8 dB     61.9 MHz  3.93 at 50 MHz
===========  ======  ===========  ==========  ==========  ========  =========  ========  ==================

The same runs reproduce opamp_loop's figures from T_v to within 0.1 MHz and 0.1 deg at every point (for example 31.16 MHz and 56.16 deg at ss_cold, 125 C), so the two benches measure the same circuit and differ only in the method. T has a single unity crossing at every point.

Below 1 MHz, where the loop gain is above 30 dB, T and T_v agree within 6 to 11 % in magnitude and 2.5 deg in phase. The gap follows T_v/T_i, which stands for the ratio of the impedance on the YP side to that looking into the op-amp inputs and is 0.05 to 0.12 below 1 MHz. At ss_cold, -40 C it rises to 0.3 to 0.5 between 10 and 40 MHz and to 2 at 50 MHz, so T_v stops being a loop gain exactly where the margins are read. The op-amp's input is a plain capacitance of about 1.7 pF measured between INP and INN (0.95 Mohm at 100 kHz, 3.2 kohm at 30 MHz, phase -89 to -90 deg throughout). The series source of the single injection drives that capacitance from an ideal source, so the loading of the YP side by the op-amp input is left out of the loop that T_v describes. T_v is also wrong above the band. Its magnitude rises through 1 again between 50 and 84 MHz and reaches 4 to 7 at 1 GHz, which opamp_loop never sees because it reads the first crossing only.

A transient run confirms the result without breaking the loop. It used loop_check's ss_cold, 125 C deck with the loop closed and a differential 1 uA, 2 ns current pulse at YP and YN. The differential voltage at YP and YN rings at 35.3 MHz and falls by 0.673 every half period, a damping ratio of 0.125 (a Q of 4.0). A second-order loop with that damping has about 14 deg of phase margin and a resonant peak of 4.0, in line with the 16.9 deg and 4.23 at 35 MHz above.

What it means
-------------

The double injection confirms a margin well below opamp_loop's. At ss_cold, 125 C the differential loop has 16.9 deg of phase margin and 4.4 dB of gain margin, against the 56.2 deg that opamp_loop reports. The noise bench's peak of 3.44 near 34.5 MHz at the same point is this loop's own resonance. The peak of 1/(1 + T) (4.23 at 35 MHz) and the ringing (35.3 MHz, Q of 4.0) fall at the same frequency. The noise bench's peak frequencies at the other points (41.5 MHz at tt, 30.5 MHz at ss_cold, -40 C and 48.5 MHz at ff_hot, 125 C) lie within 4 MHz of the peaks in the table. The gain margin agrees with the scratch double injection in the noise deck (0.61, about 4.3 dB). That deck's unity crossing near 23 MHz and its -180 deg crossing near 36.6 MHz differ from the table because its circuit differs from opamp_loop's.

opamp_loop itself now takes its phase margin by the same double injection (see the note on its single injection), so the locked row opamp_pm reads these figures and misses the 55 deg limit at every corner and temperature, by 23 to 38 deg. The op-amp's input capacitance against the YP side explains why the single injection reads high. Where the true loop loses its phase has not been traced here. The margin must be recovered in the circuit, because opamp_loop's figure is an artefact of its method.

Bench failure: schematic op-amp in a command bench
--------------------------------------------------

The first loop_check run at ss_cold, 125 C read 18.5 deg in the REF high, P1 high state, with 66.3 deg and 34.8 MHz for opamp_loop's own figures instead of 56.2 deg and 31.2 MHz. A command bench in benches/design.toml is given the schematics of its cells in $SIGNOFF_NETLIST, because that configuration names no extracted cells, and the deck's own includes of the extracted drive and bridge stood beside the schematic copies. The bench now builds its own cell file. It replaces the op-amp, drive and bridge in signoff's netlist by their extractions and drops opamp_loop's includes of the leaves. With that change its opamp_loop figures match the recorded CI at all six points.
