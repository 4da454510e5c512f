sirta datasheet
===============

sirta converts temperature to a bitstream. A Wien-bridge filter of res_generic_po resistors and
MIM capacitors is driven with a 500 kHz square wave, and the phase of its output current follows
the resistors' temperature coefficient. The current is demodulated by the input chopper of an
active-RC integrator at one of two reference phases 45 deg apart, and a second-order loop
(first integrator, switched-capacitor second integrator with feedforward, StrongARM comparator)
chooses the reference each drive cycle. The mean of the bitstream rises with temperature. The
design follows the Wien-bridge sensor of Pan, Angevare and Makinwa ("A Self-Calibrated Hybrid
Thermal-Diffusivity/Resistor-Based Temperature Sensor", IEEE JSSC 2021, Sections II-B and III).

Every figure below comes from the schematics (no layout is drawn yet) with junction areas and
estimated wire loads, and names the bench that printed it. Decimation, trim, the model and the
layout are not built yet, so accuracy and resolution are not stated.

Pins
----

The analog top is sirta_afe. Its logic inputs come from rtl/sirta_ctrl.sv.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.6 to 2.0 V, VSS is the substrate
   * - CLK
     - input
     - 8 MHz clock; sixteen periods make one 2 us drive cycle
   * - DRVD, REFD, P1D, P2D, CMPCKD, RSTD
     - input
     - logic outputs of sirta_ctrl, retimed on CLK inside sirta_afe
   * - BIT
     - output
     - comparator decision, held from the comparator clock to the next one

sirta_ctrl has the same signals plus the reset (rst_n, active low), a 4-bit reference setting
(set_en, set_value, read back on ref_setting) and the bitstream (bit_out with bit_valid).

Timing
------

k counts CLK rising edges from the start of a drive cycle, at the sirta_afe pins after
retiming. The reference setting shifts DRV by whole CLK periods, and every other signal keeps its
place. At the reset setting (5) the references are -112.5 deg and -67.5 deg from the drive.

.. list-table::
   :header-rows: 1

   * - Signal
     - High during k
     - Retimed on
   * - DRV
     - 0 to 8 at the reset setting, (5 - setting) to (13 - setting) modulo 16
     - rising CLK
   * - REF, bit 1
     - 5 to 13
     - rising CLK
   * - REF, bit 0
     - 3 to 11
     - rising CLK
   * - P1 (sample)
     - 1 to 14
     - rising CLK
   * - P2 (integrate)
     - 14.5 to 15.5
     - falling CLK
   * - CMPCK
     - 15.5 to 16.5
     - falling CLK
   * - RST
     - 16 whole cycles after reset release
     - rising CLK

The bit is taken at k = 0 and selects REF for the cycle that starts there. P1 starts at 1 and
CMPCK ends at 0.5 of the next cycle because one retiming flop can place both edges of a signal on
one kind of CLK edge only. A new reference setting applies from the next drive cycle.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - sirta_bias
     - PMOS constant-gm core (R_B of res_high_po, K = 4) with self-cascode NMOS mirrors, start-up
       branch, VCM = 0.5 V, four 5 uA outputs
   * - sirta_retime
     - six sky130_fd_sc_hd__dfxtp_1 flops with buf_2 outputs, two of them on an inverted CLK
   * - sirta_drive
     - inverter and transmission-gate split into two tapered chains, final stages under 25 ohm
       at every corner (22.5 ohm worst, NMOS at ff, 125 C)
   * - sirta_bridge
     - per half Rs and Cs in series, Cp to VSS, Rp to the virtual ground; 64 kOhm of 1 um
       res_generic_po in 16 segments with their substrate capacitance, 5 pF in four MIM units
   * - sirta_chopper
     - four transmission gates, with a copy of the drive chain and a matched dummy load
   * - sirta_opamp
     - two-stage Miller op-amp, lvt PMOS input pair, current-reuse output stage, MOS Miller
       capacitors, CMFB through SENP/SENN and CMC
   * - sirta_sfbuf
     - lvt PMOS source followers in their own wells, 5 uA a side
   * - sirta_ota
     - single-stage OTA with lvt PMOS inputs and a continuous-time CMFB
   * - sirta_comp
     - PMOS-input StrongARM latch with an SR latch
   * - sirta_int1, sirta_int2, sirta_afe
     - first integrator (C_int = 23 pF a side), second integrator (a2 = 0.5, feedforward 1),
       top level

Results
-------

All figures in this section come from one ``signoff run signoff/sirta.toml`` of the schematics
on a clean clone (``make test``, 2026-12-19). Block rows are taken at -40 and 125 C of each
corner, and the whole-modulator rows at the corner's own supply and process.

.. list-table:: Whole modulator (conv at tt, mod at -40 and 125 C)
   :header-rows: 1

   * - Corner
     - mu at 27 C
     - mu at -40 C
     - mu at 125 C
     - Rise
     - Ideal mu at -40 / 125 C (bridge_phase)
   * - tt, 1.8 V
     - 0.484
     - 0.438
     - 0.578
     - 0.141
     - 0.441 / 0.578
   * - ss_cold, 1.6 V, RC high
     - not run
     - 0.719
     - 0.844
     - 0.125
     - 0.702 / 0.839
   * - ff_hot, 2.0 V, RC low
     - not run
     - 0.156
     - 0.312
     - 0.156
     - 0.156 / 0.310

Each mean is taken over the 64 drive cycles that follow the 16 reset cycles, after a 1 us supply
ramp. The limit is 0.1 to 0.9, and the mean must rise by at least 0.05. The whole modulator draws
0.607 mW at 1.8 V, 27 C, tt (limit 0.8 mW), and the op-amp input common mode is 0.493 V at the end
of the 64 cycles. Over the whole run P1 falls at least 124.9 ns after the last REF fall of its
cycle (p1_after_ref, limit 120 ns).

.. list-table:: First-integrator op-amp with its real load (opamp_loop)
   :header-rows: 1

   * - Corner, temperature
     - GBW (MHz)
     - PM (deg)
     - CM PM (deg)
   * - tt, -40 C
     - 41.4
     - 75.9
     - 82.1
   * - tt, 125 C
     - 34.9
     - 72.9
     - 86.3
   * - ss_cold, -40 C
     - 37.7
     - 70.3
     - 75.8
   * - ss_cold, 125 C
     - 33.9
     - 66.8
     - 83.7
   * - ff_hot, -40 C
     - 44.3
     - 79.2
     - 80.9
   * - ff_hot, 125 C
     - 34.9
     - 78.1
     - 86.0

The limits are 25 MHz, 55 deg and 45 deg. GBW spreads 1.31 over these points. The op-amp draws
about 258 uA at tt, 27 C. Its input-referred noise at 500 kHz is about 19 nV/rtHz in a design
.noise run with 0.5 pF in place of the bridge (tt, 27 C), which is not among the project's
benches, against the 7 nV/rtHz of the resolution budget.

.. list-table:: Other rows
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - OTA phase margin (ota_loop)
     - at least 60 deg
     - 107.6 deg
     - ff_hot, 125 C
   * - OTA CM phase margin (ota_loop)
     - at least 45 deg
     - 76.2 deg
     - ff_hot, -40 C
   * - bias start-up, 1 us and 1 ms ramps (bias_start)
     - at most 20 us
     - 0.88 us
     - ss_cold, -40 C
   * - supply drift, 1.6 to 2.0 V at 27 C (drift)
     - at most 1 C/V
     - 3.11 C/V, not met
     - ff_hot (0.72 at tt, 1.70 at ss_cold)
   * - unknown logic outputs after reset (ctrl_reset, Icarus)
     - 0
     - 0
     -

The supply drift is missed at ss_cold and ff_hot. At each REF edge the output chopper makes the
op-amp outputs swap their voltages, and until they have, a step of about the integrator swing sits
across the op-amp inputs. The charge that this step pushes into the bridge grows faster than the
signal with supply. The DRV-to-REF skew moves 28 ps/V at tt and 118 ps/V at ss_cold.

Not run yet: the model and its agreement with the transistors, the temperature error before and
after trim, the resolution, the mismatch run, the logic bench around the model and the logic's
flow. They are listed in signoff/pending.

Bridge
------

The bridge's phase falls by 0.035 deg/K and the ideal bitstream mean rises by 8.3e-4 /K at tt
(bridge_phase, -40 and 125 C). Its own poly-to-substrate capacitance lags the phase by about
2 deg at tt with 1 um resistors, and is part of the figures below.

.. image:: plots/bridge_phase.png

The plot comes from bridge_phase runs of the schematic (sirta_drive into sirta_bridge with an
ideal virtual ground at 0.5 V) at each corner, drawn by doc/plots/bridge_phase.py.

Changes from the published design
---------------------------------

* The resistors are res_generic_po, whose temperature coefficient is 3.4 times smaller than that
  of the published silicided poly, so the phase moves 5.7 deg over -40 to 125 C instead of about
  20 deg.
* There is no thermal-diffusivity sensor, and no self-calibration.
* The bridge resistors are 1 um wide, and their substrate capacitance is part of the design.
* The second integrator is a switched-capacitor stage with a feedforward path, on a single-stage
  OTA, and the quantizer is a StrongARM latch.
* The reference pair is set in 22.5 deg steps by moving the drive, not the references.
