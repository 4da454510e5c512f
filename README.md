# sirta

sirta is a resistor-based temperature-to-digital converter IP for automotive and industrial SoCs on
SKY130. A Wien-bridge filter of res_generic_po resistors and MIM capacitors is driven at 500 kHz from
an 8 MHz clock, and the phase of its output current follows the resistors' temperature coefficient. A
second-order phase-domain delta-sigma modulator balances that phase between two references 45° apart
and gives a bitstream whose mean rises with temperature. It runs from 1.6 to 2.0 V over -40 to 125 °C.

This release holds the whole modulator at transistor level, its control logic in SystemVerilog with
system chopping, a real-number model of the modulator with parameters from block simulations, the
sinc2 decimator and two-point trim in Python, and the benches that judge them. The bridge, the drive
and the first integrator's op-amp are drawn (layout/core.py), clean in DRC and LVS, and every bench
simulates their extracted netlists. The op-amp's differential loop and the resolution miss their
limits, and every open item is listed in [signoff/pending](signoff/pending).

## Block diagram

```
 CLK 8 MHz ─► sirta_ctrl (RTL, Icarus in ngspice) ─► DRVD REFD P1D P2D CMPCKD RSTD
                    ▲ BIT                                   │
                    │                     sirta_retime (one static flop and buffer each)
                    │                                       │ DRV REF P1 P2 CMPCK RST
 sirta_drive ─► DP/DN ─► sirta_bridge ─► YP/YN ─► sirta_int1 ─► BP/BN ─► sirta_int2 ─► LP/LN ─► sirta_comp ─► BIT
 (drawn)                 (drawn)                  │                      (SC integrator     (StrongARM
                                                  │                       on sirta_ota,      and SR latch)
                                                  │                       feedforward)
                                                  └─ sirta_chopper (demodulator on REF), C_int,
                                                     sirta_opamp (drawn: telescopic first stage,
                                                     output chopper on REF inside, Miller stage),
                                                     sirta_sfbuf followers
 sirta_bias: currents and VCM for every block
```

## Results

Figures at the specification's corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.6 V, -40 °C, RC high)
and ff_hot (ff, 2.0 V, 125 °C, RC low). Block rows are taken at -40 and 125 °C of each corner. The
bridge, the drive and the op-amp are simulated from their extracted layouts and every other block
from its schematic. Every figure comes from one `make test` on a clean clone (CI, 2026-12-21), which
runs `signoff run` on signoff/sirta.toml and on the three drawn blocks' own configurations, and was
printed by the bench named beside it. The full table is written to build/signoff/sirta/spec/table.md.

| Figure | Limit | Result (worst, where) | Source | Run |
|---|---|---|---|---|
| op-amp GBW, integrator load | at least 25 MHz | 25.7 MHz (ss_cold, -40 °C); 33.0 to 36.0 MHz at tt | extracted op-amp | opamp_loop |
| op-amp differential phase margin, double injection | at least 55° | 16.9° (ss_cold, 125 °C) to 31.8°: not met | extracted op-amp | opamp_loop |
| op-amp CMFB phase margin | at least 45° | 84.9° (ss_cold, -40 °C) | extracted op-amp | opamp_loop |
| OTA differential phase margin | at least 60° | 107.6° (ff_hot, 125 °C) | schematic | ota_loop |
| OTA CMFB phase margin | at least 45° | 76.2° (ff_hot, -40 °C) | schematic | ota_loop |
| bias start-up, 1 µs and 1 ms ramps | at most 20 µs | 0.88 µs (ss_cold, -40 °C) | schematic | bias_start |
| bitstream mean, 64 cycles, tt, 27 °C | 0.1 to 0.9 | 0.531 | extracted core | conv |
| bitstream mean at -40 °C | 0.1 to 0.9 | 0.172 (ff_hot) to 0.734 (ss_cold) | extracted core | mod |
| bitstream mean at 125 °C | 0.1 to 0.9 | 0.313 (ff_hot) to 0.859 (ss_cold) | extracted core | mod |
| rise of the mean from -40 to 125 °C | at least 0.05 | 0.125 (ss_cold) | extracted core | mod |
| supply power, 1.8 V, 27 °C, tt | at most 0.8 mW | 0.573 mW | extracted core | conv |
| front-end supply drift, 27 °C | at most 1 °C/V | 0.92 (ss_cold); 0.72 at tt, 0.48 at ff_hot | extracted core | drift |
| drive output resistance, four output devices | at most 25 Ω | 19.6 Ω (ss_cold, 125 °C) | extracted drive | drive_ron |
| ideal mean on the bridge, -40 and 125 °C | 0.1 to 0.9 | 0.177 (ff_hot, -40 °C) to 0.870 (ss_cold, 125 °C) | extracted bridge | bridge_phase |
| same, eight mismatch samples a corner | 0.1 to 0.9 | 0.172 to 0.874 (ss_cold, 125 °C) | extracted bridge | bridge_phase |
| P1 fall after the last REF fall | at least 120 ns | 124.8 ns | extracted core | conv |
| logic outputs unknown after reset | 0 | 0 | RTL | ctrl_reset |
| DRC (Magic, KLayout) and LVS (netgen) of the drawn blocks | clean | clean, each in its own configuration | layout | signoff drc, lvs |
| model's mean against the transistors', 64 cycles | at most 0.04 | 0.016 (ss_cold and ff_hot, one count of 64); 0.00001 at tt | model, extracted core | mod |
| temperature error after trim, eight mismatch samples | at most 1.5 °C | 0.173 °C (ss_cold); ss_cold sample 2 gives no figure: not met | model, extracted core | trim |
| temperature error before trim (nominal mapping) | stretch | 58.8 °C at tt, 359.8 °C at ss_cold, 431.5 °C at ff_hot | model, extracted core | trim |
| resolution, 10 ms, sinc2 | at most 2 mK rms | 3.98 ± 0.20 mK (ss_cold, 125 °C); met only at ff_hot, -40 °C (1.49 mK): not met | estimate from .noise, model | noise |
| failed checks of the logic bench around the model | 0 | 0 | RTL and model | ctrl_tb |
| routed logic, DRC and antenna violations | 0 | 0 | OpenROAD, sky130hd | flow |
| worst slack, slow and fast corners, 5 % derate | at least 0 ns | 0.823 ns (slow), 0.181 ns (fast), hold | OpenROAD, sky130hd | flow |

"Extracted core" means the whole circuit with the bridge, the drive and the op-amp extracted; the
model's figures come from the model with parameters from block simulations of the same netlists.
That CI run took 197.2 CPU-minutes and 43.2 minutes of wall time on 8 cores, against the aims of
120 CPU-minutes and 30 minutes. The seven whole-modulator transients take 118 of those
CPU-minutes and set the wall time. Each takes 15.4 to 19.5 CPU-minutes, over the aim of 15 for a
single simulation, and mod runs its two temperatures one after the other.

## Use

The main job builds the control logic from source, draws and extracts the bridge, the drive and the
op-amp, runs the whole modulator at tt and prints its bitstream mean and supply power:

    make

The tests build the logic and the layout from source, run the Python tests and the logic benches,
run `signoff run` on each configuration in signoff/, print the open items, and fail on SIGNOFF FAIL:

    make test

Other targets: `make rtl` (logic only), `make rtl-timing` (every reference setting against the
timing table), `make gds` (GDS of the drawn blocks in build/gds and their extracted netlists in
build/extraction), `make design` (the design benches of the blocks at tt), `make crossed` (each
block's shortest bench at the crossed corners, outside CI), `make plots` (the datasheet's plots,
with matplotlib), `make model` (the model in Icarus and Verilator), `make trim-fit` (refits the
trim's fixed polynomial from a nominal trim sweep at tt), `make mismatch` (the front-end phase over
eight mismatch samples at every corner, outside CI), `make ctrl-tb` (the logic around the model in Icarus), `make flow` (the logic
through OpenROAD's stock flow on sky130hd, under build/flow) and `make chop-afe` (the whole
modulator across drive inversions every 24 cycles, outside CI).

## Tools

The project needs, on PATH: `signoff` (the sign-off command, which judges every row of the
specification and runs DRC, LVS and extraction), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13
(its libvvp), Verilator 5 (the model's long runs), Magic and netgen, OpenROAD and Yosys with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), the SKY130 PDK under $PDK_ROOT, GNU
make, and Python 3 with NumPy, pytest and the klayout module (matplotlib for `make plots`). The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is listed in
signoff/pending, so it is not a sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: leaf blocks and the parents sirta_int1, sirta_int2, sirta_afe |
| layout/ | klayout.db scripts that draw sirta_bridge, sirta_drive and sirta_opamp, and the extraction script |
| benches/ | ngspice decks, the command benches mod, drift, trim, noise, ctrl_tb and flow, design benches (benches/design.toml), the front-end mismatch run (benches/mismatch.toml), the transistor run across an inversion (benches/chop.toml) and crossed corners (benches/crossed.toml) |
| rtl/ | sirta_ctrl.sv, its d_cosim wrapper, the reset and timing testbenches, and the testbench around the model |
| flow/ | the OpenROAD configuration, constraints and run script of sirta_ctrl |
| model/ | the real-number model (sirta_model.sv, its harness and Verilator main), model.py and params.py (builds, runs and block simulations), decimate.py, trim.py with its polynomial generator, resolution.py, phase.py |
| signoff/ | one configuration for the whole modulator and one for each drawn block, the locked limits, pending, attempts |
| tests/ | pytest cases, tests/cases (inputs written here), tests/faults (deliberate test bugs) |
| doc/ | datasheet, design review, design notes, plots and their scripts |
