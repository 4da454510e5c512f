int1_step: first integrator with bridge and drive at 500 kHz, REF switching

.include $ROOT/cir/sirta_int1.spice
.include $ROOT/cir/sirta_int2.spice

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5

* drive at 500 kHz, k = 0 on every even microsecond
vdrv drvsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 0.9997u 2u)
rdrv drvsrc drv 200

* reference 5 or 3 clk periods behind the drive, two cycles between resets so int1 stays in range
vref refsrc 0 pwl(0 0 16.6250u 0 16.6253u {vdd} 17.6250u {vdd} 17.6253u 0 18.3750u 0 
+ 18.3753u {vdd} 19.3750u {vdd} 19.3753u 0 22.3750u 0 22.3753u {vdd} 23.3750u {vdd} 
+ 23.3753u 0 24.6250u 0 24.6253u {vdd} 25.6250u {vdd} 25.6253u 0 28.6250u 0 28.6253u {vdd} 
+ 29.6250u {vdd} 29.6253u 0 30.3750u 0 30.3753u {vdd} 31.3750u {vdd} 31.3753u 0 34.3750u 0 
+ 34.3753u {vdd} 35.3750u {vdd} 35.3753u 0 36.6250u 0 36.6253u {vdd} 37.6250u {vdd} 
+ 37.6253u 0)
rref refsrc ref 200

* reset for the first eight cycles, then every third cycle; the op-amp takes up to 13 us to
* settle from power-up (ss, -40 C), and the modulator gives it 16 cycles
vrst rstsrc 0 pwl(0 {vdd} 16u {vdd} 16.0003u 0 20.0000u 0 20.0003u {vdd} 22.0000u {vdd} 
+ 22.0003u 0 26.0000u 0 26.0003u {vdd} 28.0000u {vdd} 28.0003u 0 32.0000u 0 32.0003u {vdd} 
+ 34.0000u {vdd} 34.0003u 0)
rrst rstsrc rst 200

* bias, comparator bias returned to vdd
xbias vdd 0 vcm iopa isf iota icmp sirta_bias
vcmp vdd icmp 0
xdrive vdd 0 drv dp dn sirta_drive
xbridge dp dn yp yn 0 sirta_bridge
xint1 vdd 0 yp yn ref rst vcm iopa isf bp bn sirta_int1

* second integrator sampling, as its load
vp1 p1src 0 {vdd}
rp1 p1src p1 200
vp2 p2src 0 0
rp2 p2src p2 200
xint2 vdd 0 bp bn p1 p2 rst vcm iota lp ln sirta_int2

.save v(xint1.op) v(xint1.on) v(yp) v(yn) v(bp) v(bn) v(ref) v(drv) v(vcm)
.tran 1n 38u

.meas tran d4 find par('v(xint1.op)-v(xint1.on)') at=16.00u
.meas tran d5 find par('v(xint1.op)-v(xint1.on)') at=18.00u
.meas tran d6 find par('v(xint1.op)-v(xint1.on)') at=20.00u
.meas tran d7 find par('v(xint1.op)-v(xint1.on)') at=22.00u
.meas tran d8 find par('v(xint1.op)-v(xint1.on)') at=24.00u
.meas tran d9 find par('v(xint1.op)-v(xint1.on)') at=26.00u
.meas tran d10 find par('v(xint1.op)-v(xint1.on)') at=28.00u
.meas tran d11 find par('v(xint1.op)-v(xint1.on)') at=30.00u
.meas tran d12 find par('v(xint1.op)-v(xint1.on)') at=32.00u
.meas tran d13 find par('v(xint1.op)-v(xint1.on)') at=34.00u
.meas tran d14 find par('v(xint1.op)-v(xint1.on)') at=36.00u
.meas tran d15 find par('v(xint1.op)-v(xint1.on)') at=37.99u
.meas tran step5_mv param='1000*((d5-d4) + (d9-d8) + (d11-d10) + (d15-d14))/4'
.meas tran step3_mv param='1000*((d6-d5) + (d8-d7) + (d12-d11) + (d14-d13))/4'
.meas tran mu_est param='step3_mv/(step3_mv-step5_mv)'
.meas tran out_cm find par('(v(xint1.op)+v(xint1.on))/2') at=37.99u
.meas tran in_cm find par('(v(yp)+v(yn))/2') at=37.99u
.meas tran vcm_v find v(vcm) at=37.99u
.meas tran cm_error_mv param='1000*(out_cm-vcm_v)'
.meas tran cm_ripple_mv pp par('(v(xint1.op)+v(xint1.on))/2') from=34u to=37.99u
.end
