supply_drift, attempt 14: op-amp with its output chopper inside the Miller loop

Change: sirta_opamp with a telescopic first stage of A1 327 to 554 and its output chopper between the first stage and the Miller nodes; sirta_int1 with the demodulator alone; DRV loaded by a copy of the op-amp's clock inverter pair and switch gates instead of a whole dummy chopper; the drive drawn and simulated from its extraction (fingers merged); the retime flops of sirta_retime.
Figures (drift in signoff/sirta.toml, extracted bridge and drive, other blocks schematic; phase at 1.6 / 1.8 / 2.0 V):
tt: -2.8041 / -2.7995 / -2.7964 deg, 0.623 degC/V; switch-level skew slope 8.4 ps/V.
ss_cold: -14.025 / -14.020 / -14.017 deg, 0.714 degC/V; switch-level skew slope 13.4 ps/V.
ff_hot: 8.3092 / 8.3133 / 8.3161 deg, 0.612 degC/V; switch-level skew slope 17.6 ps/V.
Result: met at every corner (limit 1.0 degC/V).
