chop_afe: whole modulator with its control logic across drive inversions, 24 drive cycles a half

.include $ROOT/cir/sirta_int1.spice
.include $ROOT/cir/sirta_int2.spice
.include $ROOT/cir/sirta_afe.spice

* supply ramp and clock
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5
vclock clocksource 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclock clocksource clk 50
vreset resetsource 0 pwl(0 0 2u 0 2.01u {vdd})

* control logic in Icarus, edges and source impedance toward the pins
aclockin [clk resetsource bit] [dclk dreset dbit] logicin
.model logicin adc_bridge(in_low={vdd/2} in_high={vdd/2})
actrl [dclk dreset dbit] [ddrv dref dp1 dp2 dcmpck drst dbitout dvalid] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sirta_ctrl_cosim_chop.vvp"]
alogicout [ddrv dref dp1 dp2 dcmpck drst dbitout dvalid] [drvs refs p1s p2s cmpcks rsts bitout valid] logicout
.model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
rdrv drvs drvd 200
rref refs refd 200
rp1 p1s p1d 200
rp2 p2s p2d 200
rcmpck cmpcks cmpckd 200
rrst rsts rstd 200

xafe vdd 0 clk drvd refd p1d p2d cmpckd rstd bit sirta_afe

.save v(bitout) v(valid) v(xafe.rst) v(xafe.drv) i(vsupply)
* the logic's bridges would cut trtol to 1, which makes the run 1.6 times as long
.option xtrtol=7 acct
.tran 2n 136.54u 0 10n

* RST falls at the pins at 35.94 us, which starts drive cycle 0; the logic inverts DRV at
* cycles 24 and 48 and holds RST for each of them. The bit of cycle n leaves the logic about
* 3 ns after the start of cycle n + 1 and is valid for one CLK period.
.meas tran t_release when v(xafe.rst)={vdd/2} fall=1
.meas tran t_inversion when v(xafe.rst)={vdd/2} rise=1 td=40u
.meas tran supply_current avg i(vsupply) from=37.941u to=135.941u
.meas tran p_mw param='-supply_current*vdd*1e3'

.meas tran drv_0 find v(xafe.drv) at=36.2525u
.meas tran rst_0 find v(xafe.rst) at=36.9400u
.meas tran bit_0 find v(bitout) at=38.0000u
.meas tran valid_0 find v(valid) at=38.0000u
.meas tran drv_1 find v(xafe.drv) at=38.2525u
.meas tran rst_1 find v(xafe.rst) at=38.9400u
.meas tran bit_1 find v(bitout) at=40.0000u
.meas tran valid_1 find v(valid) at=40.0000u
.meas tran drv_2 find v(xafe.drv) at=40.2525u
.meas tran rst_2 find v(xafe.rst) at=40.9400u
.meas tran bit_2 find v(bitout) at=42.0000u
.meas tran valid_2 find v(valid) at=42.0000u
.meas tran drv_3 find v(xafe.drv) at=42.2525u
.meas tran rst_3 find v(xafe.rst) at=42.9400u
.meas tran bit_3 find v(bitout) at=44.0000u
.meas tran valid_3 find v(valid) at=44.0000u
.meas tran drv_4 find v(xafe.drv) at=44.2525u
.meas tran rst_4 find v(xafe.rst) at=44.9400u
.meas tran bit_4 find v(bitout) at=46.0000u
.meas tran valid_4 find v(valid) at=46.0000u
.meas tran drv_5 find v(xafe.drv) at=46.2525u
.meas tran rst_5 find v(xafe.rst) at=46.9400u
.meas tran bit_5 find v(bitout) at=48.0000u
.meas tran valid_5 find v(valid) at=48.0000u
.meas tran drv_6 find v(xafe.drv) at=48.2525u
.meas tran rst_6 find v(xafe.rst) at=48.9400u
.meas tran bit_6 find v(bitout) at=50.0000u
.meas tran valid_6 find v(valid) at=50.0000u
.meas tran drv_7 find v(xafe.drv) at=50.2525u
.meas tran rst_7 find v(xafe.rst) at=50.9400u
.meas tran bit_7 find v(bitout) at=52.0000u
.meas tran valid_7 find v(valid) at=52.0000u
.meas tran drv_8 find v(xafe.drv) at=52.2525u
.meas tran rst_8 find v(xafe.rst) at=52.9400u
.meas tran bit_8 find v(bitout) at=54.0000u
.meas tran valid_8 find v(valid) at=54.0000u
.meas tran drv_9 find v(xafe.drv) at=54.2525u
.meas tran rst_9 find v(xafe.rst) at=54.9400u
.meas tran bit_9 find v(bitout) at=56.0000u
.meas tran valid_9 find v(valid) at=56.0000u
.meas tran drv_10 find v(xafe.drv) at=56.2525u
.meas tran rst_10 find v(xafe.rst) at=56.9400u
.meas tran bit_10 find v(bitout) at=58.0000u
.meas tran valid_10 find v(valid) at=58.0000u
.meas tran drv_11 find v(xafe.drv) at=58.2525u
.meas tran rst_11 find v(xafe.rst) at=58.9400u
.meas tran bit_11 find v(bitout) at=60.0000u
.meas tran valid_11 find v(valid) at=60.0000u
.meas tran drv_12 find v(xafe.drv) at=60.2525u
.meas tran rst_12 find v(xafe.rst) at=60.9400u
.meas tran bit_12 find v(bitout) at=62.0000u
.meas tran valid_12 find v(valid) at=62.0000u
.meas tran drv_13 find v(xafe.drv) at=62.2525u
.meas tran rst_13 find v(xafe.rst) at=62.9400u
.meas tran bit_13 find v(bitout) at=64.0000u
.meas tran valid_13 find v(valid) at=64.0000u
.meas tran drv_14 find v(xafe.drv) at=64.2525u
.meas tran rst_14 find v(xafe.rst) at=64.9400u
.meas tran bit_14 find v(bitout) at=66.0000u
.meas tran valid_14 find v(valid) at=66.0000u
.meas tran drv_15 find v(xafe.drv) at=66.2525u
.meas tran rst_15 find v(xafe.rst) at=66.9400u
.meas tran bit_15 find v(bitout) at=68.0000u
.meas tran valid_15 find v(valid) at=68.0000u
.meas tran drv_16 find v(xafe.drv) at=68.2525u
.meas tran rst_16 find v(xafe.rst) at=68.9400u
.meas tran bit_16 find v(bitout) at=70.0000u
.meas tran valid_16 find v(valid) at=70.0000u
.meas tran drv_17 find v(xafe.drv) at=70.2525u
.meas tran rst_17 find v(xafe.rst) at=70.9400u
.meas tran bit_17 find v(bitout) at=72.0000u
.meas tran valid_17 find v(valid) at=72.0000u
.meas tran drv_18 find v(xafe.drv) at=72.2525u
.meas tran rst_18 find v(xafe.rst) at=72.9400u
.meas tran bit_18 find v(bitout) at=74.0000u
.meas tran valid_18 find v(valid) at=74.0000u
.meas tran drv_19 find v(xafe.drv) at=74.2525u
.meas tran rst_19 find v(xafe.rst) at=74.9400u
.meas tran bit_19 find v(bitout) at=76.0000u
.meas tran valid_19 find v(valid) at=76.0000u
.meas tran drv_20 find v(xafe.drv) at=76.2525u
.meas tran rst_20 find v(xafe.rst) at=76.9400u
.meas tran bit_20 find v(bitout) at=78.0000u
.meas tran valid_20 find v(valid) at=78.0000u
.meas tran drv_21 find v(xafe.drv) at=78.2525u
.meas tran rst_21 find v(xafe.rst) at=78.9400u
.meas tran bit_21 find v(bitout) at=80.0000u
.meas tran valid_21 find v(valid) at=80.0000u
.meas tran drv_22 find v(xafe.drv) at=80.2525u
.meas tran rst_22 find v(xafe.rst) at=80.9400u
.meas tran bit_22 find v(bitout) at=82.0000u
.meas tran valid_22 find v(valid) at=82.0000u
.meas tran drv_23 find v(xafe.drv) at=82.2525u
.meas tran rst_23 find v(xafe.rst) at=82.9400u
.meas tran bit_23 find v(bitout) at=84.0000u
.meas tran valid_23 find v(valid) at=84.0000u
.meas tran drv_24 find v(xafe.drv) at=84.2525u
.meas tran rst_24 find v(xafe.rst) at=84.9400u
.meas tran bit_24 find v(bitout) at=86.0000u
.meas tran valid_24 find v(valid) at=86.0000u
.meas tran drv_25 find v(xafe.drv) at=86.2525u
.meas tran rst_25 find v(xafe.rst) at=86.9400u
.meas tran bit_25 find v(bitout) at=88.0000u
.meas tran valid_25 find v(valid) at=88.0000u
.meas tran drv_26 find v(xafe.drv) at=88.2525u
.meas tran rst_26 find v(xafe.rst) at=88.9400u
.meas tran bit_26 find v(bitout) at=90.0000u
.meas tran valid_26 find v(valid) at=90.0000u
.meas tran drv_27 find v(xafe.drv) at=90.2525u
.meas tran rst_27 find v(xafe.rst) at=90.9400u
.meas tran bit_27 find v(bitout) at=92.0000u
.meas tran valid_27 find v(valid) at=92.0000u
.meas tran drv_28 find v(xafe.drv) at=92.2525u
.meas tran rst_28 find v(xafe.rst) at=92.9400u
.meas tran bit_28 find v(bitout) at=94.0000u
.meas tran valid_28 find v(valid) at=94.0000u
.meas tran drv_29 find v(xafe.drv) at=94.2525u
.meas tran rst_29 find v(xafe.rst) at=94.9400u
.meas tran bit_29 find v(bitout) at=96.0000u
.meas tran valid_29 find v(valid) at=96.0000u
.meas tran drv_30 find v(xafe.drv) at=96.2525u
.meas tran rst_30 find v(xafe.rst) at=96.9400u
.meas tran bit_30 find v(bitout) at=98.0000u
.meas tran valid_30 find v(valid) at=98.0000u
.meas tran drv_31 find v(xafe.drv) at=98.2525u
.meas tran rst_31 find v(xafe.rst) at=98.9400u
.meas tran bit_31 find v(bitout) at=100.0000u
.meas tran valid_31 find v(valid) at=100.0000u
.meas tran drv_32 find v(xafe.drv) at=100.2525u
.meas tran rst_32 find v(xafe.rst) at=100.9400u
.meas tran bit_32 find v(bitout) at=102.0000u
.meas tran valid_32 find v(valid) at=102.0000u
.meas tran drv_33 find v(xafe.drv) at=102.2525u
.meas tran rst_33 find v(xafe.rst) at=102.9400u
.meas tran bit_33 find v(bitout) at=104.0000u
.meas tran valid_33 find v(valid) at=104.0000u
.meas tran drv_34 find v(xafe.drv) at=104.2525u
.meas tran rst_34 find v(xafe.rst) at=104.9400u
.meas tran bit_34 find v(bitout) at=106.0000u
.meas tran valid_34 find v(valid) at=106.0000u
.meas tran drv_35 find v(xafe.drv) at=106.2525u
.meas tran rst_35 find v(xafe.rst) at=106.9400u
.meas tran bit_35 find v(bitout) at=108.0000u
.meas tran valid_35 find v(valid) at=108.0000u
.meas tran drv_36 find v(xafe.drv) at=108.2525u
.meas tran rst_36 find v(xafe.rst) at=108.9400u
.meas tran bit_36 find v(bitout) at=110.0000u
.meas tran valid_36 find v(valid) at=110.0000u
.meas tran drv_37 find v(xafe.drv) at=110.2525u
.meas tran rst_37 find v(xafe.rst) at=110.9400u
.meas tran bit_37 find v(bitout) at=112.0000u
.meas tran valid_37 find v(valid) at=112.0000u
.meas tran drv_38 find v(xafe.drv) at=112.2525u
.meas tran rst_38 find v(xafe.rst) at=112.9400u
.meas tran bit_38 find v(bitout) at=114.0000u
.meas tran valid_38 find v(valid) at=114.0000u
.meas tran drv_39 find v(xafe.drv) at=114.2525u
.meas tran rst_39 find v(xafe.rst) at=114.9400u
.meas tran bit_39 find v(bitout) at=116.0000u
.meas tran valid_39 find v(valid) at=116.0000u
.meas tran drv_40 find v(xafe.drv) at=116.2525u
.meas tran rst_40 find v(xafe.rst) at=116.9400u
.meas tran bit_40 find v(bitout) at=118.0000u
.meas tran valid_40 find v(valid) at=118.0000u
.meas tran drv_41 find v(xafe.drv) at=118.2525u
.meas tran rst_41 find v(xafe.rst) at=118.9400u
.meas tran bit_41 find v(bitout) at=120.0000u
.meas tran valid_41 find v(valid) at=120.0000u
.meas tran drv_42 find v(xafe.drv) at=120.2525u
.meas tran rst_42 find v(xafe.rst) at=120.9400u
.meas tran bit_42 find v(bitout) at=122.0000u
.meas tran valid_42 find v(valid) at=122.0000u
.meas tran drv_43 find v(xafe.drv) at=122.2525u
.meas tran rst_43 find v(xafe.rst) at=122.9400u
.meas tran bit_43 find v(bitout) at=124.0000u
.meas tran valid_43 find v(valid) at=124.0000u
.meas tran drv_44 find v(xafe.drv) at=124.2525u
.meas tran rst_44 find v(xafe.rst) at=124.9400u
.meas tran bit_44 find v(bitout) at=126.0000u
.meas tran valid_44 find v(valid) at=126.0000u
.meas tran drv_45 find v(xafe.drv) at=126.2525u
.meas tran rst_45 find v(xafe.rst) at=126.9400u
.meas tran bit_45 find v(bitout) at=128.0000u
.meas tran valid_45 find v(valid) at=128.0000u
.meas tran drv_46 find v(xafe.drv) at=128.2525u
.meas tran rst_46 find v(xafe.rst) at=128.9400u
.meas tran bit_46 find v(bitout) at=130.0000u
.meas tran valid_46 find v(valid) at=130.0000u
.meas tran drv_47 find v(xafe.drv) at=130.2525u
.meas tran rst_47 find v(xafe.rst) at=130.9400u
.meas tran bit_47 find v(bitout) at=132.0000u
.meas tran valid_47 find v(valid) at=132.0000u
.meas tran drv_48 find v(xafe.drv) at=132.2525u
.meas tran rst_48 find v(xafe.rst) at=132.9400u
.meas tran bit_48 find v(bitout) at=134.0000u
.meas tran valid_48 find v(valid) at=134.0000u
.meas tran drv_49 find v(xafe.drv) at=134.2525u
.meas tran rst_49 find v(xafe.rst) at=134.9400u
.meas tran bit_49 find v(bitout) at=136.0000u
.meas tran valid_49 find v(valid) at=136.0000u
.end
