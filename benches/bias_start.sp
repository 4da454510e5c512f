bias start-up from supply ramps of 1 us and 1 ms

* fast ramp
vfast VF 0 pwl(0 0 1u {vdd})
XF VF 0 VCMF OF1 OF2 OF3 OF4 sirta_bias
vf1 LF1 OF1 0
vf2 LF2 OF2 0
vf3 LF3 OF3 0
vf4 LF4 OF4 0
XLF1 LF1 LF1 VF VF sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLF2 LF2 LF2 VF VF sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLF3 LF3 LF3 VF VF sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLF4 LF4 LF4 VF VF sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slow ramp
vslow VS 0 pwl(0 0 1m {vdd})
XS VS 0 VCMS OS1 OS2 OS3 OS4 sirta_bias
vs1 LS1 OS1 0
vs2 LS2 OS2 0
vs3 LS3 OS3 0
vs4 LS4 OS4 0
XLS1 LS1 LS1 VS VS sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLS2 LS2 LS2 VS VS sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLS3 LS3 LS3 VS VS sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLS4 LS4 LS4 VS VS sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(VF) v(VS) v(VCMF) v(VCMS) i(vf1) i(vf2) i(vf3) i(vf4) i(vs1) i(vs2) i(vs3) i(vs4)
.control
tran 20n 1.05m 0 0.25u
let tend = time[length(time) - 1]

* a signal is settled from the last sample outside 2 % of its value at the end of the run;
* a current below half of 5 ua or vcm below half of 0.5 v at the end counts as no start
let names = 0
let tf = 0
let ts = 0
let bad = 0
let tf90 = 0.9u
let ts90 = 0.9m
foreach sig i(vf1) i(vf2) i(vf3) i(vf4) v(VCMF)
  let x = $sig
  let xf = x[length(x) - 1]
  let off = abs(x - xf) gt 0.02*abs(xf)
  let tlast = vecmax(off*time)
  if tlast gt tf
    let tf = tlast
  end
end
foreach sig i(vs1) i(vs2) i(vs3) i(vs4) v(VCMS)
  let x = $sig
  let xf = x[length(x) - 1]
  let off = abs(x - xf) gt 0.02*abs(xf)
  let tlast = vecmax(off*time)
  if tlast gt ts
    let ts = tlast
  end
end
foreach sig i(vf1) i(vf2) i(vf3) i(vf4) i(vs1) i(vs2) i(vs3) i(vs4)
  let x = $sig
  if x[length(x) - 1] lt 2.5u
    let bad = 1
  end
end
foreach sig v(VCMF) v(VCMS)
  let x = $sig
  if x[length(x) - 1] lt 0.25
    let bad = 1
  end
end

let tfu = (tf - tf90)*1e6
let tsu = (ts - ts90)*1e6
if tfu lt 0
  let tfu = 0
end
if tsu lt 0
  let tsu = 0
end
let tstart = tfu
if tsu gt tstart
  let tstart = tsu
end
if bad gt 0
  let tstart = (tend - tf90)*1e6
end
let i1 = i(vf1)[length(time) - 1]*1e6
let i2 = i(vf2)[length(time) - 1]*1e6
let i3 = i(vf3)[length(time) - 1]*1e6
let i4 = i(vf4)[length(time) - 1]*1e6
let vc = v(VCMF)[length(time) - 1]
echo "t_fast_us = $&tfu"
echo "t_slow_us = $&tsu"
echo "t_start_us = $&tstart"
echo "iopa_ua = $&i1"
echo "isf_ua = $&i2"
echo "iota_ua = $&i3"
echo "icmp_ua = $&i4"
echo "vcm_v = $&vc"
.endc
.end
