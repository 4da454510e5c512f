# sirta

sirta is a resistor-based temperature-to-digital converter IP for automotive and industrial SoCs on
SKY130. A Wien-bridge filter of res_generic_po resistors and MIM capacitors is driven at 500 kHz from
an 8 MHz clock, and the phase of its output current follows the resistors' temperature coefficient. A
second-order phase-domain delta-sigma modulator balances that phase between two references 45° apart
and gives a bitstream whose mean rises with temperature. It runs from 1.6 to 2.0 V over -40 to 125 °C.

This release holds the whole modulator at transistor level, its control logic in SystemVerilog,
and the benches that judge it. The bridge, the drive and the first integrator's op-amp are drawn
(layout/core.py), clean in DRC and LVS, and every bench simulates their extracted netlists. The
model, decimator, trim, noise bench, system chopping and the logic's flow are not built yet (see
[signoff/pending](signoff/pending)).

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

Schematic figures (no layout is drawn yet) at the specification's corners: tt (1.8 V, 27 °C),
ss_cold (ss, 1.6 V, RC high) and ff_hot (ff, 2.0 V, RC low). Block rows are taken at -40 and 125 °C
of each corner. The figures come from one `signoff run signoff/sirta.toml` on a clean clone
(`make test`, CI, 2026-12-19), and each was printed by the bench named beside it. The full
table of every row is written to build/signoff/sirta/spec/table.md by that run.

| Figure | Limit | Result (worst, where) | Source | Run |
|---|---|---|---|---|
| op-amp GBW, integrator load | at least 25 MHz | 33.9 MHz (ss_cold, 125 °C); 39.7 MHz at tt, 27 °C | schematic | opamp_loop |
| op-amp differential phase margin | at least 55° | 66.8° (ss_cold, 125 °C) | schematic | opamp_loop |
| op-amp CMFB phase margin | at least 45° | 75.8° (ss_cold, -40 °C) | schematic | opamp_loop |
| OTA differential phase margin | at least 60° | 107.6° (ff_hot, 125 °C) | schematic | ota_loop |
| OTA CMFB phase margin | at least 45° | 76.2° (ff_hot, -40 °C) | schematic | ota_loop |
| bias start-up, 1 µs and 1 ms ramps | at most 20 µs | 0.88 µs (ss_cold, -40 °C) | schematic | bias_start |
| bitstream mean, 64 cycles, tt, 27 °C | 0.1 to 0.9 | 0.484 | schematic | conv |
| bitstream mean at -40 °C | 0.1 to 0.9 | 0.156 (ff_hot) to 0.719 (ss_cold) | schematic | mod |
| bitstream mean at 125 °C | 0.1 to 0.9 | 0.312 (ff_hot) to 0.844 (ss_cold) | schematic | mod |
| rise of the mean from -40 to 125 °C | at least 0.05 | 0.125 (ss_cold) | schematic | mod |
| supply power, 1.8 V, 27 °C, tt | at most 0.8 mW | 0.607 mW | schematic | conv |
| front-end supply drift, 27 °C | at most 1 °C/V | 0.72 (tt), 1.70 (ss_cold), 3.11 (ff_hot): not met | schematic | drift |
| logic outputs unknown after reset | 0 | 0 | RTL | ctrl_reset |
| model against transistors, temperature error, resolution, logic bench and flow | see the specification | not built yet | | |

## Use

The main job builds the control logic from source, runs the whole modulator at tt and prints its
bitstream mean and supply power:

    make

The tests build the logic and the layout from source, run the Python tests and the logic benches,
run `signoff run` on each configuration in signoff/, print the open items, and fail on SIGNOFF FAIL:

    make test

Other targets: `make rtl` (logic only), `make rtl-timing` (every reference setting against the
timing table), `make gds` (GDS of the drawn blocks in build/gds and their extracted netlists in
build/extraction), `make design` (the design benches of the blocks at tt), `make crossed` (each
block's shortest bench at the crossed corners, outside CI) and `make plots` (the datasheet's plots,
with matplotlib).

## Tools

The project needs, on PATH: `signoff` (the sign-off command, which judges every row of the
specification and runs DRC, LVS and extraction), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13
(its libvvp), Magic and netgen, the SKY130 PDK under $PDK_ROOT, GNU make, and Python 3 with NumPy,
pytest and the klayout module. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is listed in
signoff/pending, so it is not a sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: leaf blocks and the parents sirta_int1, sirta_int2, sirta_afe |
| layout/ | klayout.db scripts that draw sirta_bridge, sirta_drive and sirta_opamp, and the extraction script |
| benches/ | ngspice decks, the command benches mod, drift and frontend, design benches (benches/design.toml) and crossed corners (benches/crossed.toml) |
| rtl/ | sirta_ctrl.sv, its d_cosim wrapper, the reset and timing testbenches |
| model/ | phase.py, the phase and edge measurements |
| signoff/ | one configuration for the whole modulator and one for each drawn block, the locked limits, pending, attempts |
| tests/ | pytest cases, tests/cases (inputs written here), tests/faults (deliberate test bugs) |
| doc/ | datasheet, design review, design notes, plots and their scripts |
