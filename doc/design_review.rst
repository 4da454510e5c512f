Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below came with a failing case, and the plan was fixed before the circuits were drawn up. A
second reading of the plan and the specification found four more cases (S1 to S4), which were
checked against the circuits as built. The first transistor-level cut was then reviewed from its
netlists, benches and a clean-clone CI run (R13 to R17), and the change of R13 by one more reader
(R18 to R23). The first release was reviewed from its CI run, its main job on a fresh clone and
copies of its benches (R24 to R29), and that review by one more reader (R30 to R33). The tables
name the test or run that covers each finding today. A finding whose part is not built yet says
so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Inverting DRV alone for a 5 ms half turns the loop into positive feedback, so int1
       leaves its swing in two cycles and a reading is about 300 K off.
     - high
     - REF is selected by the bit XOR the chop state, and the decimator takes 1 - mean of
       inverted halves.
     - ctrl_tb (Icarus, with the model) across a 5 ms inversion and across 64-cycle halves at
       every reference setting; every 10 ms conversion of trim and noise crosses one inversion;
       make chop-afe across inversions at transistor level, outside CI; the fault
       chop_select_plain.
   * - R2
     - GBW falls below 25 MHz at ss, 125 C when R_B and Cc both follow the RC corner.
     - high
     - GBW aimed at 40 MHz at tt, R_B of res_high_po and a MOS Miller capacitor, which does
       not follow the cap corner, for a spread of 1.31 over the rows' points.
     - opamp_loop (gbw_mhz, pm_deg) at every corner, -40 and 125 C. GBW holds. The phase margin,
       now taken by double injection, misses at every point (16.9 to 31.8 deg, signoff/pending,
       three attempts in signoff/attempts).
   * - R3
     - Reset sets the op-amp input CM to VCM, and a 10 MOhm hold into 34 pF is still moving
       during the 64-cycle benches.
     - medium
     - One CM (VCM) for the op-amp input and output, PMOS input pair, and CM hold elements of
       far more than 50 MOhm.
     - conv and mod print the op-amp input CM at the end of the 64 cycles (input_cm_v).
   * - R4
     - The mu table left out the poly-CD term, so mu at ff, -40 C fell to 0.127 at 1 um width.
     - high
     - Bridge resistors 2 um wide, DRV-to-REF skew held between 8 ns lead and 1 ns lag.
     - mod (mu_cold at ff_hot), drift (skew at 1.6 and 2.0 V).
   * - R5
     - RST lasted one cycle while the bias may take 20 us to start.
     - medium
     - RST is held 16 drive cycles after reset release, and the 64 cycles count from its
       release.
     - conv and mod start from a 1 us supply ramp, ctrl_reset in Icarus.
   * - R6
     - Without retiming, the last REF edge fell on the edge that ends P1.
     - medium
     - Every logic output passes sirta_retime.
     - conv prints p1_gap_ns, the least time from a REF fall to the next P1 fall over the whole
       run at transistor level, held to 120 ns by the project's row p1_after_ref; ctrl_tb checks
       the timing table at the pins in Icarus.
   * - R7
     - A CMFB closed inside the op-amp can't be broken for measurement, and loads the output.
     - medium
     - The CMFB senses BP/BN through SENP/SENN and drives the port CMC, as in sirta_ota.
     - opamp_loop and ota_loop print cm_pm_deg from a break at CMC.
   * - R8
     - Benches that fed bias currents and VCM from ideal sources.
     - medium
     - Every bench holds sirta_bias.
     - Every bench of an active block in signoff/sirta.toml instantiates sirta_bias
       (opamp_loop, ota_loop, bias_start, conv, mod, drift). bridge_phase measures the drive and
       bridge alone into an ideal virtual ground, as the bridge's own reference for the drift
       bench, and ctrl_reset is an RTL run.
   * - R9
     - The resolution row is decided by the seed, and its budget had no margin.
     - high
     - At least 200 conversions with the uncertainty printed, beside a deterministic
       estimate.
     - noise at every corner, -40 and 125 C: res_mk over 200 seeded model conversions with
       res_mk_uncertainty, beside res_det_mk. The row misses at five of six points (signoff/pending,
       three attempts in signoff/attempts).
   * - R10
     - The op-amp current with its real load exceeds its share of the power.
     - medium
     - Current-reuse output stage, 250 uA line.
     - conv (p_mw) at tt, opamp_loop.
   * - R11
     - Supply-drift shares add to the limit, and retiming alone can't hold the DRV-to-REF
       edge.
     - medium
     - Identical retime flops and buffers, and one driver chain copied into sirta_drive and
       sirta_chopper with matched loads.
     - drift (c_per_v, and the DRV-to-REF skew at 1.6 and 2.0 V where the gates cross VDD/2 and
       where the demodulator's switches change state) at every corner in signoff/sirta.toml, on
       the extracted drive.
   * - R12
     - CI took 44 to 74 minutes.
     - medium
     - Long sweeps are make targets. R17 replaced the parallel temperatures of mod. The trim
       bench characterises the blocks at six temperatures in one ngspice session and interpolates,
       and the model runs a 10 ms conversion in Verilator in about 0.03 CPU-second.
     - .ci/run prints the CI wall time and CPU time; trim runs take about 20 CPU-seconds each.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The poly's own capacitance to substrate, absent from the plan's transfer function, moves
       the bridge phase by -4 deg at tt and -5.2 deg at ss, 125 C with 2 um resistors, so the
       ideal bitstream mean there reaches 0.917, above the 0.9 limit. The case held.
     - high
     - The resistors are 0.8 um wide, because the CD term and the substrate load pull in
       opposite directions. This departs from the plan's 2 um minimum
       (doc/notes/bridge-substrate-load.rst, doc/notes/bridge-extracted-margin.rst). The drawn
       bridge is simulated with its bodies' capacitance (R23).
     - bridge_phase with the project's row bridge_mu_ideal at every corner, -40 and 125 C, and
       the mismatch row bridge_mu_mismatch; mod (mu_cold, mu_hot).
   * - S2
     - The CMFB loop of the op-amp passes through the followers, whose load includes the
       second integrator, and opamp_loop held no second integrator. The case held for the plan.
     - medium
     - opamp_loop loads BP/BN with sirta_int2 and prints the worse CM margin of P1 high and P1
       low. ota_loop drives the OTA from the real followers and loads it with sirta_comp.
     - opamp_loop (cm_pm_deg) and ota_loop (pm_deg, cm_pm_deg) at every corner, -40 and 125 C.
   * - S3
     - With references of -135 and -90 deg, REF would fall on the edge that ends P1. The case
       held for the plan.
     - medium
     - The REF windows (3 to 11 and 5 to 13) and the sampling phases stay fixed, and the
       reference setting moves DRV and its edges by whole CLK periods instead.
     - make rtl-timing checks DRV, REF, P1, P2 and CMPCK at the pins for all 16 settings, and
       ctrl_tb holds each setting for 130 drive cycles with the model in both chop states.
   * - S4
     - One retime flop per signal can't make P1 from 0.5 to 14 or CMPCK from 15.5 to 16. The
       case held for the plan.
     - medium
     - P1 runs from 1 to 14 on the rising-edge flop, CMPCK from 15.5 to 0.5 of the next cycle
       on the inverted-clock flop (doc/datasheet.rst, timing).
     - make rtl-timing, and conv (p1_gap_ns, project row p1_after_ref) at transistor level.

Findings on the first transistor-level cut
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The op-amp's output chopper at its outputs left a step of about the integrator swing
       across the op-amp inputs at every REF edge, and supply_drift read 1.70 C/V at ss_cold and
       3.11 C/V at ff_hot.
     - high
     - The output chopper sits inside sirta_opamp, between the first stage's loads and the Miller
       nodes, and sirta_int1 keeps the demodulator alone.
     - drift at every corner (supply_drift) and the design bench opamp_design, which prints the
       step at the op-amp inputs after a REF edge in the front end.
   * - R14
     - The DRV-to-REF skew moved 118 ps/V at ss_cold and was taken where the gates cross VDD/2,
       not where the demodulator's switches change state.
     - medium
     - Equal final stages and loads for the drive and the demodulator's driver, including the
       drawn drive's wiring as dummies; the skew is also taken at the switches' level (0.5 V
       plus the NMOS threshold, both edges, window middles).
     - drift prints switch_skew_slope_ps_per_v at every corner, in the whole-modulator
       configuration with the drawn op-amp's clock wiring copied on DRV.
   * - R15
     - opamp_loop rebuilds sirta_int1 and could pass on an integrator that no longer exists.
     - medium
     - A test compares the bench's integrator with the schematic device by device.
     - tests/test_int1_rebuild.py (pytest).
   * - R16
     - The op-amp's 19 nV/rtHz took the resolution budget to its limit.
     - high
     - The input pair returned to weak inversion with low-gm degenerated loads.
     - opamp_design prints the input noise at 500 kHz and 1.5 MHz at every corner. The noise
       bench folds the op-amp's noise over the odd harmonics through the closed loop, where it
       exceeds the bridge's own, so the resolution row misses (signoff/pending).
   * - R17
     - CI failed on a loaded machine: conv and mod timed out.
     - high
     - Command benches run their decks one after another, every time-out is at least four times
       its bench's CPU time, the retime flops were redrawn with half the transistors, and the
       drive's and op-amp's extracted fingers are merged.
     - .ci/run prints CPU and wall time, and doc/notes/conv-runtime.rst keeps the counts of the
       whole-modulator transient. Its time points were not cut to a third: the clock's edges set
       them.
   * - R18
     - With the chopper inside, the second stage stands outside it, and its offset and noise
       reach the bridge divided by A1 only.
     - high
     - A telescopic first stage with gain-only common-mode sensing.
     - opamp_design prints A1 at every corner. The noise bench refers the second stage's noise
       to the Miller node, divides it by A1 and applies it in step with REF in the model
       (res_det_vm_mk, 0.04 to 0.08 mK).
   * - R19
     - After the change DRV carried more retime load than REF.
     - high
     - No whole dummy chopper on DRV: a copy of the op-amp's clock inverter pair and switch gates,
       and of the drawn op-amp's CK wiring (28.6 fF, copied as 33 fF).
     - tests/test_ref_load_copy.py, and drift's skew slopes at every corner.
   * - R20
     - A transmission gate of 4 um devices is kilo-ohms at the first stage's output level.
     - medium
     - lvt NMOS switches of 5 um.
     - opamp_design prints the switch resistance at the first stage's level; opamp_loop takes
       the worse of both REF states.
   * - R21
     - A1 followed VDD through triode common-mode devices whose gates were on VDD.
     - medium
     - The first stage's common mode is sensed at the gates of two pairs against a diode fed
       from IB, and every bias of the stage comes from IB, VCM or the tail.
     - drift at every corner. A1 still moves with the supply through the pair's well on VDD,
       down to 167 at ff, 1.6 V, 125 C (doc/notes/crossed-corners.rst).
   * - R22
     - The old pair size can't meet 7 nV/rtHz with the first cut's loads.
     - medium
     - Degenerated, cascoded loads of low gm and a wide weak-inversion pair.
     - opamp_design (noise at 500 kHz at every corner).
   * - R23
     - Magic's extraction drops the bridge resistors' substrate capacitance.
     - high
     - layout/extract.py adds each drawn body's area and fringe capacitance to Magic's netlist,
       with the kit's corner factor, and the bridge is simulated from it.
     - bridge_phase prints the capacitance per resistor from the schematic estimate and the
       extraction side by side, and its rows bridge_mu_ideal and mu_range hold on the extracted
       bridge at every corner.

Findings on the first release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The op-amp's output pole and the lag of the output chopper, the cascode node and the
       nulling resistor sit at the loop's unity gain, 16.9 deg at ss_cold, 125 C.
     - high
     - Not built yet. The op-amp must be redrawn with its output pole at least three times the
       loop's unity gain.
     - opamp_loop (double injection) at every corner, -40 and 125 C, which misses
       (signoff/pending). opamp_design does not print the output pole or the other lag yet.
   * - R25
     - The input pair is 1.93 of the 2.08 pF at the virtual ground, which loads the op-amp
       through C_int and folds its noise.
     - high
     - Not built yet. C_vg at most 0.5 pF a side.
     - opamp_loop and noise at every corner. opamp_design does not print C_vg yet.
   * - R26
     - The op-amp and the demodulator's switches fold 681 and 106 fA/rtHz against the bridge's
       326 at ss_cold, 125 C.
     - high
     - Not built yet. At most 110 fA/rtHz folded from both groups at every point.
     - noise prints each group's folded share at every corner, -40 and 125 C; resolution misses
       (signoff/pending).
   * - R27
     - The demodulator's on-resistance is 656 ohm at ss_cold, 125 C, 1.36 ns with C_vg.
     - medium
     - Not built yet. On-resistance times C_vg at most 0.3 ns.
     - Nothing yet. opamp_design prints the internal chopper's on-resistance only.
   * - R28
     - CI took 170 CPU-minutes, drift ran twice and the transients ran without KLU.
     - high
     - The drive's configuration holds drive_ron alone, and drift runs once, in
       signoff/sirta.toml. KLU is not in the transients yet.
     - drive_ron in signoff/sirta_drive.toml at every corner, -40 and 125 C; CI's CPU and wall
       time in each issue's note.
   * - R29
     - ``make`` on a fresh clone stopped on the missing extraction.
     - medium
     - The default target depends on ``gds``. Benches on the model say "run make model".
     - The README's two commands, each on a fresh clone with an empty HOME (the issue's note).
   * - R30
     - A pair small enough for 0.5 pF loses A1 and headroom.
     - high
     - Not built yet (with R24 and R25).
     - opamp_design prints A1 at every corner.
   * - R31
     - With 200 conversions the resolution row at ss_cold, 125 C is decided by the seed set.
     - high
     - Not built yet. noise still takes 200 conversions and does not compare the rms with the
       deterministic estimate.
     - noise prints res_mk, res_mk_uncertainty and res_det_mk at every corner, -40 and 125 C.
   * - R32
     - The output stage needs 1.17 to 1.37 mS, which breaks the op-amp's 250 uA line.
     - medium
     - Not built yet (with R24).
     - conv (p_mw) at tt.
   * - R33
     - The CI report's parts did not add up to its total.
     - medium
     - Each issue's note gives the CPU time of every bench, read from the run folders.
     - The issue's note.
