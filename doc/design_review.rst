Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below came with a failing case, and the plan was fixed before the circuits were drawn up. A
second reading of the plan and the specification found four more cases (S1 to S4), which were
checked against the circuits as built. The table names the test or run that covers each
finding today. A finding whose part is not built yet says so.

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
     - Partly built. The XOR is in rtl/sirta_ctrl.sv with the chop state held at 0. System
       chopping, the decimator and the transistor run across an inversion are not built yet
       (signoff/pending).
   * - R2
     - GBW falls below 25 MHz at ss, 125 C when R_B and Cc both follow the RC corner.
     - high
     - GBW aimed at 40 MHz at tt, R_B of res_high_po and a MOS Miller capacitor, which does
       not follow the cap corner, for a spread of 1.31 over the rows' points.
     - opamp_loop (gbw_mhz, pm_deg) at every corner, -40 and 125 C.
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
       run at transistor level, held to 120 ns by the project's row p1_after_ref.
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
     - Not built yet: the noise bench and the model (signoff/pending).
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
     - drift (c_per_v and the DRV-to-REF skew at 1.6 and 2.0 V). The row is met at tt and
       missed at ss_cold and ff_hot, where the chopper step at the op-amp input dominates
       (signoff/pending).
   * - R12
     - CI took 44 to 74 minutes.
     - medium
     - mod runs its temperatures in parallel, long sweeps are make targets.
     - The CI wall time is printed by .ci/run.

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
     - Each resistor segment carries the kit's poly-to-substrate capacitance in sirta_bridge,
       and the resistors are 1 um wide, which also keeps ff, -40 C at 0.156 because the CD
       term and the substrate load pull in opposite directions. This departs from the plan's
       2 um minimum (doc/notes/bridge-substrate-load.rst).
     - bridge_phase with the project's row bridge_mu_ideal at every corner, -40 and 125 C,
       and mod (mu_cold, mu_hot).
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
     - make rtl-timing checks DRV, REF, P1, P2 and CMPCK at the pins for all 16 settings. The
       model is not built yet, so the neighbouring pairs are not run through it.
   * - S4
     - One retime flop per signal can't make P1 from 0.5 to 14 or CMPCK from 15.5 to 16. The
       case held for the plan.
     - medium
     - P1 runs from 1 to 14 on the rising-edge flop, CMPCK from 15.5 to 0.5 of the next cycle
       on the inverted-clock flop (doc/datasheet.rst, timing).
     - make rtl-timing, and conv (p1_gap_ns, project row p1_after_ref) at transistor level.
