supply_drift, attempt 10: attempt 9 with the pair's well on its source (kept)

Change: as attempt 9, with the well of XM1/XM2 tied to TAIL. The strong-inversion pair keeps enough drain-source voltage when hot without the body effect, and the tail gets 0.24 V back at ss_cold, -40 C, 1.6 V.
Figures (schematic, signoff sim signoff/sirta.toml drift, tt): phase -1.1626 / -1.1602 / -1.1552 deg at 1.6 / 1.8 / 2.0 V, c_per_v 0.7176, worst between 1.8 and 2.0 V. Skew slope 27.8 ps/V.
GBW (schematic, opamp_loop deck, tt, 27 C): 38.6 MHz at 1.6 V, 39.7 at 1.8 V, 40.9 MHz at 2.0 V (15 %/V, was 29 %/V). Spread over the row points 44.26 / 33.87 = 1.31 (was 1.47).
Cost: scratch input noise at 500 kHz 19.2 nV/rtHz against 11.3 before.
A further try with smaller loads (XM3 W = 5 um, XM5 W = 4 um) left the noise at 19.0 nV/rtHz and let the pair drop to 0.22 V at ff_hot, 125 C, 1.6 V, where GBW fell to 18.7 MHz. Rejected on opamp_loop alone.
Other corners (schematic, signoff sim drift): ss_cold 1.70 degC/V (phase -12.252 / -12.250 / -12.262 deg, worst between 1.8 and 2.0 V, DRV-to-REF skew 118 ps/V of it), ff_hot 3.11 degC/V (9.922 / 9.944 / 9.955 deg, worst between 1.6 and 1.8 V). The old op-amp in the scratch decks gave 1.33 at ss_cold and 7.40 at ff_hot, where the larger bridge current gives a larger integrator swing.
