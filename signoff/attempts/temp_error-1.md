temp_error, attempt 1: the amplifier deck's starting point by source stepping from the cold end

Change: none beyond the first cut of the model's characterisation: opamp_loop's integrator and the OTA in unity gain in one deck, its operating point at -40 C by source stepping alone (.option gminsteps=0), the transient fallback refused.
Figures (signoff sim signoff/sirta.toml trim --corner tt,ss_cold, model on block simulations of the extracted bridge, drive and op-amp): every sample gave its peak error after trim (at most 0.173 C at ss_cold, 0.097 C at tt) but tt sample 1 and ss_cold sample 2, whose starting point fell back to a transient run.
Result: not met; two of the sixteen runs gave no figure.
