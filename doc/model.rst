Real-number model
=================

model/sirta_model.sv stands in for sirta_afe in logic simulations. It has the same digital pins (CLK, DRVD, REFD, P1D, P2D, CMPCKD, RSTD and BIT), retimes them as sirta_retime does, and steps once on every CLK edge, so each step is half a CLK period (62.5 ns). Its parameters come from block simulations at the corner under test (model/params.py), never from an earlier run, and it runs a 10 ms conversion in Verilator in about 0.03 CPU-second.

Modulator
---------

The bridge current is the sum of the drive's odd harmonics up to the 31st, each a square wave of amplitude VDD times the bridge's differential transadmittance at that frequency. It is tabulated as the charge that the bridge delivers in each half CLK period after DRV's last rising edge at the bridge, so an inverted drive gives the inverted charge by itself. The table is shifted by the retime and drive delays, and each half period is split where REF reaches the demodulator's switches (the retime and chopper delays). The virtual ground's input resistance 1/(2 pi GBW C_int) loads the bridge output, which the transadmittance takes in through the bridge's output admittance.

The demodulated charge is integrated on C_int and clipped at the op-amp's output limits. The op-amp inputs also carry a voltage in step with REF: the second stage's offset over A1, the integrator voltage over A1 A2, and the optional noise source. The bridge's output admittance turns it into current, tabulated per half period after REF's rising edge in the same way.

The PMOS followers pass the integrator voltage with their gain. The second integrator samples it at the end of P1 and transfers Cs/Ci of it during P2, with the feedforward path Cff/Ci straight through and the OTA's finite gain in the charge balance of the summing node. The comparator decides at the rising edge of CMPCK against its input offset. RST clears both integrators as the reset switches do.

Parameters
----------

The parameter file has one name and value a line, and ``#`` starts a comment. A missing, repeated, unknown or garbled entry ends the simulation with an error.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Source
   * - vdd_v
     - V
     - drive output levels, bridge deck
   * - cint_f
     - F
     - one C_int as drawn in the sirta_int1 schematic, ac analysis
   * - bridge_yN_re, bridge_yN_im (N = 1, 3 ... 31)
     - S
     - differential transadmittance of sirta_drive and sirta_bridge into 0 V at VCM, ac analysis with the drive's rails as the source
   * - bridge_youtN_re, bridge_youtN_im
     - S
     - differential output admittance of the bridge at YP and YN, same deck
   * - retime_delay_s, drive_delay_s, chopper_delay_s
     - s
     - CLK to DRV, DRV to DP - DN crossing zero, REF to the demodulator's switch gates crossing, transient, mean of both edges
   * - opamp_gbw_hz, opamp_a1, opamp_a2
     - Hz, 1, 1
     - the op-amp in opamp_loop's integrator: unity-gain frequency, first stage to its output and second stage from the Miller nodes, at 10 Hz
   * - opamp_vos_ref_v
     - V
     - the second stage's offset at the Miller nodes over A1, from the operating point
   * - opamp_swing_pos_v, opamp_swing_neg_v
     - V
     - differential output limits, open loop with 25 mV at the input
   * - follower_gain
     - 1
     - sirta_sfbuf in the same integrator
   * - int2_cs_ci, int2_cff_ci
     - 1
     - MIM areas in the sirta_int2 schematic
   * - ota_gain
     - 1
     - sirta_ota in unity gain with series injection, at 10 Hz
   * - comp_offset_v
     - V
     - sirta_comp on the bias block's VCM, the input between its last 0 and first 1 on a ramp of 2 mV a decision
   * - noise_in_a_rthz
     - A/sqrt(Hz)
     - white current noise at the virtual ground, one-sided, before demodulation; 0 is off
   * - noise_vm_v_rthz, noise_vm_corner_hz
     - V/sqrt(Hz), Hz
     - voltage at the op-amp input in step with REF, white with a 1/f corner, drawn once a drive cycle; 0 is off

model.characterise() simulates the bridge at every temperature asked for, and the op-amp, OTA and followers at the two ends and the middle of the range, one after another from the cold end, because each operating point starts from the one before. The delays, output limits and comparator offset are simulated once, in the middle of the range. Between those temperatures the values are interpolated linearly, and model.parameters() interpolates the table through the nearest four characterised temperatures and turns the noise sources off.

Use
---

``make model`` builds build/model/sirta_system.vvp (Icarus) and build/model/verilator/Vsirta_system (Verilator). The harness model/sirta_system.sv holds sirta_ctrl and the model, applies a power-up reset and prints one line a drive cycle after RST's first release: the bit, the chop state and whether the bit is valid (it is not in the reset cycle at each inversion).

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - +params=FILE
     - parameter file
   * - +cycles=N
     - drive cycles a conversion (default 64)
   * - +seeds=FILE
     - one seed a line, one conversion each from its own power-up reset; without it, one conversion with +seed=N (default 1)

From Python, model.convert(parameters, cycles, seed, chop_cycles, engine) and model.convert_many() run it and return the rows. CHOP_CYCLES is fixed when the harness is built, so another chop period builds its own binary under build/model/ on first use. model.ideal_parameters(temp) gives an ideal modulator on the bridge equations, not a corner's parameters.

Agreement with the transistors
------------------------------

The mod bench runs the whole modulator at -40 and 125 C and the model from the same reset over the same 64 drive cycles, and prints model_err, the larger difference of the two means (limit 0.04).
