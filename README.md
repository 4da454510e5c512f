# sirta

sirta is a resistor-based temperature-to-digital converter IP for automotive and industrial SoCs on
SKY130. A Wien-bridge filter of res_generic_po resistors and MIM capacitors is driven at 500 kHz from
an 8 MHz clock, and the phase of its output current follows the resistors' temperature coefficient. A
second-order phase-domain delta-sigma modulator balances that phase between two references 45° apart
and gives a bitstream whose mean rises with temperature. It runs from 1.6 to 2.0 V over -40 to 125 °C.

This release holds the whole modulator at transistor level (schematics), its control logic in
SystemVerilog, and the benches that judge it. The model, decimator, trim, layout and system chopping
are not built yet (see [signoff/pending](signoff/pending)).

## Block diagram

```
 CLK 8 MHz ─► sirta_ctrl (RTL, Icarus in ngspice) ─► DRVD REFD P1D P2D CMPCKD RSTD
                    ▲ BIT                                   │
                    │                         sirta_retime (one flop and buffer each)
                    │                                       │ DRV REF P1 P2 CMPCK RST
 sirta_drive ─► DP/DN ─► sirta_bridge ─► YP/YN ─► sirta_int1 ─► BP/BN ─► sirta_int2 ─► LP/LN ─► sirta_comp ─► BIT
                                                  (chopper, op-amp,       (SC integrator     (StrongARM
                                                   C_int, chopper,         on sirta_ota,      and SR latch)
                                                   followers)              feedforward)
 sirta_bias: currents and VCM for every block
```

## Results

Schematic figures (no layout is drawn yet) at the specification's corners: tt (1.8 V, 27 °C),
ss_cold (ss, 1.6 V, RC high) and ff_hot (ff, 2.0 V, RC low). Block rows are taken at -40 and 125 °C
of each corner. Each figure was printed by the run named beside it; the full table of every row is
in build/signoff/sirta/spec/table.md after `make test`.

RESULTS_TABLE

## Use

The main job builds the control logic from source, runs the whole modulator at tt and prints its
bitstream mean and supply power:

    make

The tests build everything from source, run the Python tests and the logic benches, run
`signoff run` on each configuration in signoff/, print the open items, and fail on SIGNOFF FAIL:

    make test

Other targets: `make rtl` (logic only), `make rtl-timing` (every reference setting against the
timing table), `make design` (the design benches of the blocks at tt).

## Tools

The project needs, on PATH: `signoff` (the sign-off command, which judges every row of the
specification), ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (its libvvp), the SKY130 PDK
under $PDK_ROOT, GNU make and Python 3 with NumPy and pytest. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed is listed in
signoff/pending, so it is not a sign-off.

## Layout of the repository

| Path | Contents |
|---|---|
| cir/ | one subcircuit a file: leaf blocks and the parents sirta_int1, sirta_int2, sirta_afe |
| benches/ | ngspice decks, the command benches mod and drift, design benches (benches/design.toml) |
| rtl/ | sirta_ctrl.sv, its d_cosim wrapper, the reset and timing testbenches |
| model/ | phase.py, the phase and edge measurements |
| signoff/ | sirta.toml, the locked limits, pending |
| tests/ | pytest cases, tests/cases (inputs written here), tests/faults (deliberate test bugs) |
| doc/ | datasheet, design review, design notes |
