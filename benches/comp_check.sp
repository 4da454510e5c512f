comparator decisions and clock-to-q delay at the vcm input common mode
* four drive cycles of 2 us, CK high from 15.5 to 16.5 clock periods as at the afe pins;
* the input steps at mid-cycle, so the decisions see -10, +1, -1 and +10 mV

VDD vdd 0 {vdd}
VSS vss 0 0

* bias for the input common mode (vcm); the comparator itself takes no bias
XB vdd vss cm iopa isf iota icmp sirta_bias
VOPA vdd iopa 0
VSF vdd isf 0
VOTA vdd iota 0
VCMP vdd icmp 0

* inputs from an ota-like source impedance
VD dif 0 pwl(0 -5m 3u -5m 3.001u 0.5m 5u 0.5m 5.001u -0.5m 7u -0.5m 7.001u 5m)
BP inp_s 0 v = v(cm) + v(dif)
BN inn_s 0 v = v(cm) - v(dif)
RP inp_s inp 10k
RN inn_s inn 10k
CP inp 0 150f
CN inn 0 150f

* clock with 0.5 ns edges
VCK ck_s 0 pulse(0 {vdd} 1.9375u 0.5n 0.5n 124.5n 2u)
RCK ck_s ck 200

VDDC vddc 0 {vdd}
X1 vddc vss inp inn ck q qb sirta_comp
CQ q 0 5f
CQB qb 0 5f

.tran 0.1n 8.2u 0 0.02n
.control
run
let ckn = v(ck)/{vdd}
let qn = v(q)/{vdd}
meas tran q1 find qn at=2.05u
meas tran q2 find qn at=4.05u
meas tran q3 find qn at=6.05u
meas tran q4 find qn at=8.05u
let dec_m10mv = floor(q1 + 0.5)
let dec_p1mv = floor(q2 + 0.5)
let dec_m1mv = floor(q3 + 0.5)
let dec_p10mv = floor(q4 + 0.5)
echo "dec_m10mv = $&dec_m10mv"
echo "dec_p1mv = $&dec_p1mv"
echo "dec_m1mv = $&dec_m1mv"
echo "dec_p10mv = $&dec_p10mv"
meas tran t_rise trig ckn val=0.5 td=3.5u rise=1 targ qn val=0.5 td=3.5u cross=1
meas tran t_fall trig ckn val=0.5 td=5.5u rise=1 targ qn val=0.5 td=5.5u cross=1
meas tran t_p10 trig ckn val=0.5 td=7.5u rise=1 targ qn val=0.5 td=7.5u cross=1
let ckq_p1mv_ns = t_rise*1e9
let ckq_m1mv_ns = t_fall*1e9
let ckq_p10mv_ns = t_p10*1e9
echo "ckq_p1mv_ns = $&ckq_p1mv_ns"
echo "ckq_m1mv_ns = $&ckq_m1mv_ns"
echo "ckq_p10mv_ns = $&ckq_p10mv_ns"
meas tran iavg avg i(vddc) from=0.2u to=8.2u
let i_avg_ua = -iavg*1e6
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
