temp_error, attempt 3: the integrator and the OTA find their starting points apart

Change: the integrator and the OTA are independent circuits with their own supplies, so each part's starting point is found alone (the four starts of attempt 2 each) and their nodesets are joined; a fifth start with 50 source steps was tried on ss_cold sample 2 and dropped.
Figures (signoff sim signoff/sirta.toml trim --corner tt,ss_cold and the CI run of c9eaa12, same netlists): tt sample 1 now converges, peak error after trim 0.0995 C; ss_cold sample 2 still falls back to a transient run in every start, the 50-step one included. Over the other 23 runs the peak error after trim is at most 0.173 C (ss_cold sample 7).
Result: not met for ss_cold sample 2, which gives no figure; every figure that exists is within the 1.5 C limit.
