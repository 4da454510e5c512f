temp_error, attempt 2: a short gmin ramp handed over to source stepping, and a start in the middle of the range

Change: model/params.py tries the starting point at -40 C by source stepping, then with .option itl1=10 gminsteps=5, then both again at the middle temperature of the characterisation, before it gives up.
Figures (signoff sim signoff/sirta.toml trim --corner tt,ss_cold, same netlists): tt sample 1 and ss_cold sample 2 still fell back to a transient run in all four starts.
Result: not met; no change in the runs without a figure.
