supply_drift, attempt 12: the op-amp's clock load copied on DRV in place of the dummy chopper (kept)

Change: sirta_afe's whole sirta_chopper on DRV (XDRVLOAD) gives way to a copy of the op-amp's clock inverter pair (two inverters of W = 1 / 2.5 um) with its four nfet_01v8_lvt switch gates of W = 10 um, which is what REF drives besides the demodulator once the op-amp carries its output chopper. The fingered drive devices and the chopper driver's copy take the drawn layout's junctions. drift was corrected in the same step (20 ps breakpoints at the edges, phase against the middle of the demodulator's switch windows, skew at the switching level, the settling group left out), so its figures do not compare with attempts 1 to 11.
Before (first-cut circuits with the dummy chopper, corrected drift, schematic, signoff sim signoff/sirta.toml drift): c_per_v 1.0456 (tt), 0.9129 (ss_cold), 2.884 (ff_hot); skew at the switching level 7.4 / 5.3 ps, 8.2 / 6.6 ps and 6.1 / 4.0 ps at 1.6 / 2.0 V (5.0, 3.9 and 5.4 ps/V). The old drift had read 0.72, 1.70 and 3.11 on the same circuits.
After (schematic, signoff sim signoff/sirta.toml drift, old op-amp, whose REF still drives two chopper chains):
tt: c_per_v 0.6419; skew at VDD/2 86.8 / 58.9 ps at 1.6 / 2.0 V (69.7 ps/V); at the switching level 80.7 / 55.0 ps (64.3 ps/V).
ss_cold: c_per_v 0.3209; skew 110.3 / 69.7 ps (101.6 ps/V); switching level 101.1 / 65.7 ps (88.6 ps/V).
ff_hot: c_per_v 2.5934; skew 75.6 / 56.6 ps (47.5 ps/V); switching level 67.7 / 48.8 ps (47.2 ps/V).
Scratch front end with the op-amp's clock load on REF in place of its second chopper (schematic, same bench): skew at the switching level 9.0 / 6.1 ps (tt), 10.3 / 7.8 ps (ss_cold), 7.3 / 4.4 ps (ff_hot), 7.2, 6.4 and 7.3 ps/V. Its c_per_v (0.83, 0.72, 2.36) belongs to a scratch output chopper of NMOS switches at the op-amp outputs, not to the new op-amp.
Result: with the old op-amp REF carries a chain more than DRV, and the skew it adds cancels part of the op-amp's drift at tt and ss_cold, so those lower figures are no gain. With equal loads the skew moves a seventh of its 55 ps/V line. The row waits for the op-amp with its chopper inside; the first-cut op-amp misses it at tt and ff_hot on the corrected bench.
