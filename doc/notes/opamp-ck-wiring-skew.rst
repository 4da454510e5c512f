Skew from the drawn op-amp's clock wiring
=========================================

With the op-amp simulated from its extraction, drift in the whole-modulator configuration printed switch_skew_slope_ps_per_v of 88 at tt, 140 at ss_cold and 55 at ff_hot, against 0.4, 21.5 and 9.5 in the drive's own configuration, where the op-amp is still its schematic. The CK pin of the drawn op-amp carries 28.6 fF of wiring (6.7 fF of it to CA and 3.7 fF to VCP), which the schematic lacks, and REF drives it while DRV drives a copy of the op-amp's clock inverters without it. The retime buffer on REF then slowed more than the one on DRV at low supply. supply_drift still passed, at 0.09 to 0.14 C/V, because the skew's slope happened to cancel the rest of the drift.

sirta_afe's copy on DRV now holds that wiring as a MIM estimate (XLDW, 3.9 x 3.9 um), which the kit's 0.15 um edge growth makes 33 fF at tt, 4 fF more than the extracted wiring, and drift takes it with the rest of the copy. drift in the whole-modulator configuration, one corner each: switch skew slope 15.0 ps/V at tt, 18.9 at ss_cold and 11.3 at ff_hot, and supply_drift 0.72, 0.92 and 0.48 C/V. The drift left at ss_cold (0.92 C/V against 0.59 with the schematic op-amp) is the drawn op-amp's own.

The drive's own configuration, which supplies the drive alone, then read 1.68 C/V at ss_cold, because its drift took the op-amp's schematic, without the wiring that DRV's copy now holds. drift takes every drawn leaf that a configuration does not supply from its extraction (make gds), so both configurations simulate the same front end (0.92 C/V at ss_cold in each).
