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
* the logic's bridges would cut trtol to 1, which doubles the run for no change in the bits
.option xtrtol=7
.tran 2n 166.45u 0 10n

* reset is released at 2.01 us, so RST falls at the pins 16 whole drive cycles later, at 35.94 us;
* bit n of the 64 is taken at 35.94 us + (n + 1) * 2 us and held for one cycle
.meas tran t_release when v(xafe.rst)={vdd/2} fall=1
.meas tran bits_high avg v(bitout) from=38.0u to=166.0u
.meas tran mu param='bits_high/vdd'
.meas tran supply_current avg i(vsupply) from=38.0u to=166.0u
.meas tran p_mw param='-supply_current*vdd*1e3'
.meas tran input_cm_v find par('(v(xafe.yp)+v(xafe.yn))/2') at=166.0u

* last REF fall before the last P1 fall
.meas tran p1_fall when v(xafe.p1)={vdd/2} fall=last
.meas tran ref_fall when v(xafe.ref)={vdd/2} fall=last
.meas tran p1_gap_ns param='(p1_fall-ref_fall)*1e9'
.end
