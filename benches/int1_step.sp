int1_step: first integrator with bridge and drive at 500 kHz, REF switching

.include $ROOT/cir/sirta_int1.spice
.include $ROOT/cir/sirta_int2.spice

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.5

* drive at 500 kHz, k = 0 on every even microsecond
vdrv drvsrc 0 pulse(0 {vdd} 0 0.3n 0.3n 0.9997u 2u)
rdrv drvsrc drv 200

* reference 5 or 3 clk periods behind the drive, two cycles between resets so int1 stays in range
vref refsrc 0 pwl(0 0 8.6250u 0 8.6253u {vdd} 9.6250u {vdd} 9.6253u 0 10.3750u 0 
+ 10.3753u {vdd} 11.3750u {vdd} 11.3753u 0 14.3750u 0 14.3753u {vdd} 15.3750u {vdd} 
+ 15.3753u 0 16.6250u 0 16.6253u {vdd} 17.6250u {vdd} 17.6253u 0 20.6250u 0 20.6253u {vdd} 
+ 21.6250u {vdd} 21.6253u 0 22.3750u 0 22.3753u {vdd} 23.3750u {vdd} 23.3753u 0 26.3750u 0 
+ 26.3753u {vdd} 27.3750u {vdd} 27.3753u 0 28.6250u 0 28.6253u {vdd} 29.6250u {vdd} 
+ 29.6253u 0)
rref refsrc ref 200

* reset for the first four cycles, then every third cycle
vrst rstsrc 0 pwl(0 {vdd} 8u {vdd} 8.0003u 0 12.0000u 0 12.0003u {vdd} 14.0000u {vdd} 
+ 14.0003u 0 18.0000u 0 18.0003u {vdd} 20.0000u {vdd} 20.0003u 0 24.0000u 0 24.0003u {vdd} 
+ 26.0000u {vdd} 26.0003u 0)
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
.tran 1n 30u

.meas tran d4 find par('v(xint1.op)-v(xint1.on)') at=8.00u
.meas tran d5 find par('v(xint1.op)-v(xint1.on)') at=10.00u
.meas tran d6 find par('v(xint1.op)-v(xint1.on)') at=12.00u
.meas tran d7 find par('v(xint1.op)-v(xint1.on)') at=14.00u
.meas tran d8 find par('v(xint1.op)-v(xint1.on)') at=16.00u
.meas tran d9 find par('v(xint1.op)-v(xint1.on)') at=18.00u
.meas tran d10 find par('v(xint1.op)-v(xint1.on)') at=20.00u
.meas tran d11 find par('v(xint1.op)-v(xint1.on)') at=22.00u
.meas tran d12 find par('v(xint1.op)-v(xint1.on)') at=24.00u
.meas tran d13 find par('v(xint1.op)-v(xint1.on)') at=26.00u
.meas tran d14 find par('v(xint1.op)-v(xint1.on)') at=28.00u
.meas tran d15 find par('v(xint1.op)-v(xint1.on)') at=29.99u
.meas tran step5_mv param='1000*((d5-d4) + (d9-d8) + (d11-d10) + (d15-d14))/4'
.meas tran step3_mv param='1000*((d6-d5) + (d8-d7) + (d12-d11) + (d14-d13))/4'
.meas tran mu_est param='step3_mv/(step3_mv-step5_mv)'
.meas tran out_cm find par('(v(xint1.op)+v(xint1.on))/2') at=29.99u
.meas tran in_cm find par('(v(yp)+v(yn))/2') at=29.99u
.meas tran vcm_v find v(vcm) at=29.99u
.meas tran cm_error_mv param='1000*(out_cm-vcm_v)'
.meas tran cm_ripple_mv pp par('(v(xint1.op)+v(xint1.on))/2') from=26u to=29.99u
.end
