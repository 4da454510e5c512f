conv: whole modulator with its control logic, 64 drive cycles after reset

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
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sirta_ctrl_cosim.vvp"]
alogicout [ddrv dref dp1 dp2 dcmpck drst dbitout dvalid] [drvs refs p1s p2s cmpcks rsts bitout valid] logicout
.model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
rdrv drvs drvd 200
rref refs refd 200
rp1 p1s p1d 200
rp2 p2s p2d 200
rcmpck cmpcks cmpckd 200
rrst rsts rstd 200

xafe vdd 0 clk drvd refd p1d p2d cmpckd rstd bit sirta_afe

.save v(bitout) v(xafe.rst) v(xafe.yp) v(xafe.yn) v(xafe.p1) v(xafe.ref) i(vsupply)
* the logic's bridges would cut trtol to 1, which makes the run 1.6 times as long
.option xtrtol=7 acct
.tran 2n 166.45u 0 10n

* reset is released at 2.01 us, so RST falls at the pins 16 whole drive cycles later, at 35.94 us;
* bit n of the 64 leaves the logic about 3 ns after 35.94 us + (n + 1) * 2 us and is held for one
* cycle, so the window starts on that change and takes whole bits
.meas tran t_release when v(xafe.rst)={vdd/2} fall=1
.meas tran bits_high avg v(bitout) from=37.941u to=165.941u
.meas tran mu param='bits_high/vdd'
.meas tran supply_current avg i(vsupply) from=37.941u to=165.941u
.meas tran p_mw param='-supply_current*vdd*1e3'
.meas tran input_cm_v find par('(v(xafe.yp)+v(xafe.yn))/2') at=165.941u

* every REF and P1 fall, for the post script that pairs them (83 drive cycles are simulated)
.meas tran ref_fall_1 when v(xafe.ref)={vdd/2} fall=1
.meas tran p1_fall_1 when v(xafe.p1)={vdd/2} fall=1
.meas tran ref_fall_2 when v(xafe.ref)={vdd/2} fall=2
.meas tran p1_fall_2 when v(xafe.p1)={vdd/2} fall=2
.meas tran ref_fall_3 when v(xafe.ref)={vdd/2} fall=3
.meas tran p1_fall_3 when v(xafe.p1)={vdd/2} fall=3
.meas tran ref_fall_4 when v(xafe.ref)={vdd/2} fall=4
.meas tran p1_fall_4 when v(xafe.p1)={vdd/2} fall=4
.meas tran ref_fall_5 when v(xafe.ref)={vdd/2} fall=5
.meas tran p1_fall_5 when v(xafe.p1)={vdd/2} fall=5
.meas tran ref_fall_6 when v(xafe.ref)={vdd/2} fall=6
.meas tran p1_fall_6 when v(xafe.p1)={vdd/2} fall=6
.meas tran ref_fall_7 when v(xafe.ref)={vdd/2} fall=7
.meas tran p1_fall_7 when v(xafe.p1)={vdd/2} fall=7
.meas tran ref_fall_8 when v(xafe.ref)={vdd/2} fall=8
.meas tran p1_fall_8 when v(xafe.p1)={vdd/2} fall=8
.meas tran ref_fall_9 when v(xafe.ref)={vdd/2} fall=9
.meas tran p1_fall_9 when v(xafe.p1)={vdd/2} fall=9
.meas tran ref_fall_10 when v(xafe.ref)={vdd/2} fall=10
.meas tran p1_fall_10 when v(xafe.p1)={vdd/2} fall=10
.meas tran ref_fall_11 when v(xafe.ref)={vdd/2} fall=11
.meas tran p1_fall_11 when v(xafe.p1)={vdd/2} fall=11
.meas tran ref_fall_12 when v(xafe.ref)={vdd/2} fall=12
.meas tran p1_fall_12 when v(xafe.p1)={vdd/2} fall=12
.meas tran ref_fall_13 when v(xafe.ref)={vdd/2} fall=13
.meas tran p1_fall_13 when v(xafe.p1)={vdd/2} fall=13
.meas tran ref_fall_14 when v(xafe.ref)={vdd/2} fall=14
.meas tran p1_fall_14 when v(xafe.p1)={vdd/2} fall=14
.meas tran ref_fall_15 when v(xafe.ref)={vdd/2} fall=15
.meas tran p1_fall_15 when v(xafe.p1)={vdd/2} fall=15
.meas tran ref_fall_16 when v(xafe.ref)={vdd/2} fall=16
.meas tran p1_fall_16 when v(xafe.p1)={vdd/2} fall=16
.meas tran ref_fall_17 when v(xafe.ref)={vdd/2} fall=17
.meas tran p1_fall_17 when v(xafe.p1)={vdd/2} fall=17
.meas tran ref_fall_18 when v(xafe.ref)={vdd/2} fall=18
.meas tran p1_fall_18 when v(xafe.p1)={vdd/2} fall=18
.meas tran ref_fall_19 when v(xafe.ref)={vdd/2} fall=19
.meas tran p1_fall_19 when v(xafe.p1)={vdd/2} fall=19
.meas tran ref_fall_20 when v(xafe.ref)={vdd/2} fall=20
.meas tran p1_fall_20 when v(xafe.p1)={vdd/2} fall=20
.meas tran ref_fall_21 when v(xafe.ref)={vdd/2} fall=21
.meas tran p1_fall_21 when v(xafe.p1)={vdd/2} fall=21
.meas tran ref_fall_22 when v(xafe.ref)={vdd/2} fall=22
.meas tran p1_fall_22 when v(xafe.p1)={vdd/2} fall=22
.meas tran ref_fall_23 when v(xafe.ref)={vdd/2} fall=23
.meas tran p1_fall_23 when v(xafe.p1)={vdd/2} fall=23
.meas tran ref_fall_24 when v(xafe.ref)={vdd/2} fall=24
.meas tran p1_fall_24 when v(xafe.p1)={vdd/2} fall=24
.meas tran ref_fall_25 when v(xafe.ref)={vdd/2} fall=25
.meas tran p1_fall_25 when v(xafe.p1)={vdd/2} fall=25
.meas tran ref_fall_26 when v(xafe.ref)={vdd/2} fall=26
.meas tran p1_fall_26 when v(xafe.p1)={vdd/2} fall=26
.meas tran ref_fall_27 when v(xafe.ref)={vdd/2} fall=27
.meas tran p1_fall_27 when v(xafe.p1)={vdd/2} fall=27
.meas tran ref_fall_28 when v(xafe.ref)={vdd/2} fall=28
.meas tran p1_fall_28 when v(xafe.p1)={vdd/2} fall=28
.meas tran ref_fall_29 when v(xafe.ref)={vdd/2} fall=29
.meas tran p1_fall_29 when v(xafe.p1)={vdd/2} fall=29
.meas tran ref_fall_30 when v(xafe.ref)={vdd/2} fall=30
.meas tran p1_fall_30 when v(xafe.p1)={vdd/2} fall=30
.meas tran ref_fall_31 when v(xafe.ref)={vdd/2} fall=31
.meas tran p1_fall_31 when v(xafe.p1)={vdd/2} fall=31
.meas tran ref_fall_32 when v(xafe.ref)={vdd/2} fall=32
.meas tran p1_fall_32 when v(xafe.p1)={vdd/2} fall=32
.meas tran ref_fall_33 when v(xafe.ref)={vdd/2} fall=33
.meas tran p1_fall_33 when v(xafe.p1)={vdd/2} fall=33
.meas tran ref_fall_34 when v(xafe.ref)={vdd/2} fall=34
.meas tran p1_fall_34 when v(xafe.p1)={vdd/2} fall=34
.meas tran ref_fall_35 when v(xafe.ref)={vdd/2} fall=35
.meas tran p1_fall_35 when v(xafe.p1)={vdd/2} fall=35
.meas tran ref_fall_36 when v(xafe.ref)={vdd/2} fall=36
.meas tran p1_fall_36 when v(xafe.p1)={vdd/2} fall=36
.meas tran ref_fall_37 when v(xafe.ref)={vdd/2} fall=37
.meas tran p1_fall_37 when v(xafe.p1)={vdd/2} fall=37
.meas tran ref_fall_38 when v(xafe.ref)={vdd/2} fall=38
.meas tran p1_fall_38 when v(xafe.p1)={vdd/2} fall=38
.meas tran ref_fall_39 when v(xafe.ref)={vdd/2} fall=39
.meas tran p1_fall_39 when v(xafe.p1)={vdd/2} fall=39
.meas tran ref_fall_40 when v(xafe.ref)={vdd/2} fall=40
.meas tran p1_fall_40 when v(xafe.p1)={vdd/2} fall=40
.meas tran ref_fall_41 when v(xafe.ref)={vdd/2} fall=41
.meas tran p1_fall_41 when v(xafe.p1)={vdd/2} fall=41
.meas tran ref_fall_42 when v(xafe.ref)={vdd/2} fall=42
.meas tran p1_fall_42 when v(xafe.p1)={vdd/2} fall=42
.meas tran ref_fall_43 when v(xafe.ref)={vdd/2} fall=43
.meas tran p1_fall_43 when v(xafe.p1)={vdd/2} fall=43
.meas tran ref_fall_44 when v(xafe.ref)={vdd/2} fall=44
.meas tran p1_fall_44 when v(xafe.p1)={vdd/2} fall=44
.meas tran ref_fall_45 when v(xafe.ref)={vdd/2} fall=45
.meas tran p1_fall_45 when v(xafe.p1)={vdd/2} fall=45
.meas tran ref_fall_46 when v(xafe.ref)={vdd/2} fall=46
.meas tran p1_fall_46 when v(xafe.p1)={vdd/2} fall=46
.meas tran ref_fall_47 when v(xafe.ref)={vdd/2} fall=47
.meas tran p1_fall_47 when v(xafe.p1)={vdd/2} fall=47
.meas tran ref_fall_48 when v(xafe.ref)={vdd/2} fall=48
.meas tran p1_fall_48 when v(xafe.p1)={vdd/2} fall=48
.meas tran ref_fall_49 when v(xafe.ref)={vdd/2} fall=49
.meas tran p1_fall_49 when v(xafe.p1)={vdd/2} fall=49
.meas tran ref_fall_50 when v(xafe.ref)={vdd/2} fall=50
.meas tran p1_fall_50 when v(xafe.p1)={vdd/2} fall=50
.meas tran ref_fall_51 when v(xafe.ref)={vdd/2} fall=51
.meas tran p1_fall_51 when v(xafe.p1)={vdd/2} fall=51
.meas tran ref_fall_52 when v(xafe.ref)={vdd/2} fall=52
.meas tran p1_fall_52 when v(xafe.p1)={vdd/2} fall=52
.meas tran ref_fall_53 when v(xafe.ref)={vdd/2} fall=53
.meas tran p1_fall_53 when v(xafe.p1)={vdd/2} fall=53
.meas tran ref_fall_54 when v(xafe.ref)={vdd/2} fall=54
.meas tran p1_fall_54 when v(xafe.p1)={vdd/2} fall=54
.meas tran ref_fall_55 when v(xafe.ref)={vdd/2} fall=55
.meas tran p1_fall_55 when v(xafe.p1)={vdd/2} fall=55
.meas tran ref_fall_56 when v(xafe.ref)={vdd/2} fall=56
.meas tran p1_fall_56 when v(xafe.p1)={vdd/2} fall=56
.meas tran ref_fall_57 when v(xafe.ref)={vdd/2} fall=57
.meas tran p1_fall_57 when v(xafe.p1)={vdd/2} fall=57
.meas tran ref_fall_58 when v(xafe.ref)={vdd/2} fall=58
.meas tran p1_fall_58 when v(xafe.p1)={vdd/2} fall=58
.meas tran ref_fall_59 when v(xafe.ref)={vdd/2} fall=59
.meas tran p1_fall_59 when v(xafe.p1)={vdd/2} fall=59
.meas tran ref_fall_60 when v(xafe.ref)={vdd/2} fall=60
.meas tran p1_fall_60 when v(xafe.p1)={vdd/2} fall=60
.meas tran ref_fall_61 when v(xafe.ref)={vdd/2} fall=61
.meas tran p1_fall_61 when v(xafe.p1)={vdd/2} fall=61
.meas tran ref_fall_62 when v(xafe.ref)={vdd/2} fall=62
.meas tran p1_fall_62 when v(xafe.p1)={vdd/2} fall=62
.meas tran ref_fall_63 when v(xafe.ref)={vdd/2} fall=63
.meas tran p1_fall_63 when v(xafe.p1)={vdd/2} fall=63
.meas tran ref_fall_64 when v(xafe.ref)={vdd/2} fall=64
.meas tran p1_fall_64 when v(xafe.p1)={vdd/2} fall=64
.meas tran ref_fall_65 when v(xafe.ref)={vdd/2} fall=65
.meas tran p1_fall_65 when v(xafe.p1)={vdd/2} fall=65
.meas tran ref_fall_66 when v(xafe.ref)={vdd/2} fall=66
.meas tran p1_fall_66 when v(xafe.p1)={vdd/2} fall=66
.meas tran ref_fall_67 when v(xafe.ref)={vdd/2} fall=67
.meas tran p1_fall_67 when v(xafe.p1)={vdd/2} fall=67
.meas tran ref_fall_68 when v(xafe.ref)={vdd/2} fall=68
.meas tran p1_fall_68 when v(xafe.p1)={vdd/2} fall=68
.meas tran ref_fall_69 when v(xafe.ref)={vdd/2} fall=69
.meas tran p1_fall_69 when v(xafe.p1)={vdd/2} fall=69
.meas tran ref_fall_70 when v(xafe.ref)={vdd/2} fall=70
.meas tran p1_fall_70 when v(xafe.p1)={vdd/2} fall=70
.meas tran ref_fall_71 when v(xafe.ref)={vdd/2} fall=71
.meas tran p1_fall_71 when v(xafe.p1)={vdd/2} fall=71
.meas tran ref_fall_72 when v(xafe.ref)={vdd/2} fall=72
.meas tran p1_fall_72 when v(xafe.p1)={vdd/2} fall=72
.meas tran ref_fall_73 when v(xafe.ref)={vdd/2} fall=73
.meas tran p1_fall_73 when v(xafe.p1)={vdd/2} fall=73
.meas tran ref_fall_74 when v(xafe.ref)={vdd/2} fall=74
.meas tran p1_fall_74 when v(xafe.p1)={vdd/2} fall=74
.meas tran ref_fall_75 when v(xafe.ref)={vdd/2} fall=75
.meas tran p1_fall_75 when v(xafe.p1)={vdd/2} fall=75
.meas tran ref_fall_76 when v(xafe.ref)={vdd/2} fall=76
.meas tran p1_fall_76 when v(xafe.p1)={vdd/2} fall=76
.meas tran ref_fall_77 when v(xafe.ref)={vdd/2} fall=77
.meas tran p1_fall_77 when v(xafe.p1)={vdd/2} fall=77
.meas tran ref_fall_78 when v(xafe.ref)={vdd/2} fall=78
.meas tran p1_fall_78 when v(xafe.p1)={vdd/2} fall=78
.meas tran ref_fall_79 when v(xafe.ref)={vdd/2} fall=79
.meas tran p1_fall_79 when v(xafe.p1)={vdd/2} fall=79
.meas tran ref_fall_80 when v(xafe.ref)={vdd/2} fall=80
.meas tran p1_fall_80 when v(xafe.p1)={vdd/2} fall=80
.end
