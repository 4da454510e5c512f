second integrator step response through the first integrator followers
* one reset cycle then four drive cycles of 2 us; the follower inputs step at k = 8
* of cycles 1 and 3 and hold through cycles 2 and 4
.include ../cir/sirta_int2.spice

VDD vdd 0 {vdd}
VSS vss 0 0
XB vdd vss vcm iopa isf iota icmp sirta_bias
VOPA vdd iopa 0
VCMP vdd icmp 0

* first-integrator outputs, 1 kohm source impedance
VD dif 0 pwl(0 0 3u 0 3.001u 0.2 7u 0.2 7.001u -0.1)
BOP op_s 0 v = 0.5 + v(dif)/2
BON on_s 0 v = 0.5 - v(dif)/2
ROP op_s op 1k
RON on_s on 1k
XSF vdd vss op on bp bn isf sirta_sfbuf

* phases at 8 MHz with 0.5 ns edges
VP1 p1_s 0 pulse(0 {vdd} 125n 0.5n 0.5n 1624.5n 2u)
VP2 p2_s 0 pulse(0 {vdd} 1812.5n 0.5n 0.5n 124.5n 2u)
VCK ck_s 0 pulse(0 {vdd} 1937.5n 0.5n 0.5n 124.5n 2u)
VRST rst_s 0 pwl(0 {vdd} 2u {vdd} 2.0005u 0)
RP1 p1_s p1 200
RP2 p2_s p2 200
RCK ck_s ck 200
RRST rst_s rst 200

XI2 vdd vss bp bn p1 p2 rst vcm iota lp ln sirta_int2
XC vdd vss lp ln ck q qb sirta_comp

.tran 0.2n 10u
.save v(lp) v(ln) v(bp) v(bn) v(q) v(vcm) i(vdd)
.control
run
let y = v(lp)-v(ln)
let x = v(bp)-v(bn)
meas tran y1 find y at=3.935u
meas tran y2 find y at=5.935u
meas tran y3 find y at=7.935u
meas tran y4 find y at=9.935u
meas tran x2 find x at=5.935u
meas tran x3 find x at=7.935u
meas tran x4 find x at=9.935u
meas tran ya find y at=2.95u
meas tran yb find y at=3.3u
meas tran xa find x at=2.95u
meas tran xb find x at=3.3u
meas tran yc find y at=6.95u
meas tran yd find y at=7.3u
meas tran xc find x at=6.95u
meas tran xd find x at=7.3u
let a2_c2 = (y2-y1)/x2
let a2_c4 = (y4-y3)/x4
let ff_up = (yb-ya)/(xb-xa)
let ff_down = (yd-yc)/(xd-xc)
echo "a2_c2 = $&a2_c2"
echo "a2_c4 = $&a2_c4"
echo "ff_up = $&ff_up"
echo "ff_down = $&ff_down"
let step3_v = y3-y2
let step3_ideal_v = 0.5*x3 + 1.0*(x3-x2)
let step3_err_pct = 100*(step3_v/step3_ideal_v - 1)
echo "step3_v = $&step3_v"
echo "step3_ideal_v = $&step3_ideal_v"
echo "step3_err_pct = $&step3_err_pct"
meas tran ys0 find y at=5.81u
meas tran ys1 find y at=5.875u
let settle_err_pct = 100*abs(y2-ys1)/abs(y2-ys0)
echo "settle_err_pct = $&settle_err_pct"
meas tran lpmax max v(lp) from=2u to=10u
meas tran lpmin min v(lp) from=2u to=10u
meas tran lnmax max v(ln) from=2u to=10u
meas tran lnmin min v(ln) from=2u to=10u
meas tran vcm_pp pp v(vcm) from=2u to=10u
let vcm_pp_mv = vcm_pp*1000
echo "vcm_pp_mv = $&vcm_pp_mv"
.endc
.end
