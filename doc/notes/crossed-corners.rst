Crossed corners
===============

Each block's shortest bench was run once, outside CI, at seven corners that the specification's ranges allow beside the three locked ones (`make crossed`, benches/crossed.toml, schematic except the drawn bridge and drive, which are simulated from their extraction). Every bench ran at the corner's own temperature.

================  =======  ======  ===========  ==============  =================
Corner            Process  Supply  Temperature  Resistors, MIM  Crossing
================  =======  ======  ===========  ==============  =================
ss_cold_rclow     ss       1.6 V   -40 C        low             passives against transistors
ss_hot            ss       1.6 V   125 C        high            slow and hot
ff_hot_lowv       ff       1.6 V   125 C        low             fast and hot at low supply
ff_hot_rchigh     ff       2.0 V   125 C        high            passives against transistors
ff_cold           ff       2.0 V   -40 C        low             fast and cold
sf_cold           sf       1.6 V   -40 C        typical         skewed devices
fs_hot            fs       1.6 V   125 C        typical         skewed devices
================  =======  ======  ===========  ==============  =================

Worst figure over the seven corners, and where:

=============  ===========================================  ==========================
Bench          Figure                                       Worst
=============  ===========================================  ==========================
bias_start     start-up of every current (limit 20 us)      0.75 us (ss_hot)
opamp_loop     GBW (limit 25 MHz)                           31.5 MHz (sf_cold)
opamp_loop     phase margin (limit 55 deg)                  56.9 deg (ss_hot)
opamp_loop     CMFB phase margin (limit 45 deg)             91.1 deg (ss_cold_rclow)
ota_loop       phase margin (limit 60 deg)                  109.6 deg (ff_hot_lowv)
ota_loop       CMFB phase margin (limit 45 deg)             76.2 deg (ff_cold)
comp_check     decisions at +-1 mV and +-10 mV              all right
comp_check     clock to Q at +1 mV                          11.5 ns (sf_cold)
bridge_phase   ideal bitstream mean (limits 0.1 and 0.9)    0.176 (ff_cold), 0.870 (ss_hot)
retime_check   wrong captures with D 0.3 ns after the edge  0 at every corner
retime_check   clock to DRV                                 0.69 ns (ss_cold_rclow)
opamp_design   first-stage gain A1 (plan: at least 300)     167 (ff_hot_lowv)
=============  ===========================================  ==========================

No block stopped working and no row of the specification was missed at these corners. One design target of the plan was missed: the op-amp's first-stage gain A1 falls to 167 at ff, 1.6 V, 125 C (opamp_design), against at least 300 at the locked corners (327 at ff_hot, 125 C). The pair's well sits on VDD, so the pair's drain-source voltage shrinks with the supply, and at the fast corner when hot it leaves the pair close to the triode edge. The second stage's offset and 1/f noise then reach the op-amp inputs divided by 167 instead of 300 at that point. This is not a row, and it is listed for the op-amp's next revision and for the noise estimate of the resolution row.

These runs came before the op-amp was drawn, and were not repeated on its extraction, which costs about 7 deg of phase margin and 10 % of GBW at the locked corners (see the note on the extracted op-amp against its schematic). At ss_hot the schematic's 56.9 deg would leave the extracted op-amp near or under the 55 deg limit; ss_hot is not a locked corner.
