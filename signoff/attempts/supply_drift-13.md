supply_drift, attempt 13: the drawn drive's wiring copied on the chopper driver (kept)

Change: the drive is drawn (layout/drive.py) and extracted, which puts 73 fF on DP and DN, 32 fF on PA2 and NA2 and 3 to 7 fF on the first nodes. sirta_chopper's driver now carries the same wiring as MIM dummies, node for node, so that CKP and CKN keep landing with DP and DN.
Figures (extracted drive, signoff sim signoff/sirta_drive.toml drift, old op-amp, whose REF still drives two chopper chains):
tt: c_per_v 0.5044; skew at VDD/2 123.5 / 82.3 ps at 1.6 / 2.0 V (102.8 ps/V); at the switching level 109.2 / 73.7 ps (88.7 ps/V).
ss_cold: c_per_v 0.1773; skew 209.8 / 129.1 ps (201.8 ps/V); switching level 179.8 / 114.2 ps (164.0 ps/V).
ff_hot: c_per_v 2.5979; skew 77.9 / 58.8 ps (47.7 ps/V); switching level 68.3 / 49.9 ps (46.1 ps/V).
Scratch front end with the op-amp's clock load on REF in place of its second chopper (extracted drive, same bench): skew at the switching level 1.9 / 2.3 ps (tt), 31.1 / 22.0 ps (ss_cold), -15.2 / -10.6 ps (ff_hot), 1.2, 22.9 and 11.5 ps/V; at VDD/2 0.4, 33.0 and 15.4 ps/V. Without the dummies it moved 85.8 (tt) and 116.4 ps/V (ss_cold), with DP 120 to 149 ps behind CKP at 1.6 V.
In signoff/sirta.toml, which still simulates the drive's schematic without its wiring, the dummies leave REF late: switching-level skew 215.5 / 142.7 ps (tt, 181.8 ps/V), 310.4 / 195.7 ps (ss_cold, 286.8 ps/V), 156.3 / 109.9 ps (ff_hot, 116.0 ps/V); c_per_v 0.1093, 0.9892, 2.1472. That configuration needs the drive's layout key.
Result: with equal loads the skew holds its share at every corner on the extracted drive. The row waits for the op-amp with its chopper inside.
