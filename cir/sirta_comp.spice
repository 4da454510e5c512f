* pmos-input strongarm for inputs near vcm. every internal node is discharged while CK
* is low, so the latch outputs rest low and the nand sr latch holds its state.
.subckt sirta_comp VDD VSS INP INN CK Q QB

* clock inverter
XMCKN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives five gates, edge under 100 ps
XMCKP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five gates, edge under 100 ps

* tail switch
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow: tens of ua, so the latch resolves over a ns or more

* input pair
XM1 XP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.5 v inputs at 1.6 v, ss; offset is shaped by both integrators
XM2 XN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.5 v inputs at 1.6 v, ss; offset is shaped by both integrators

* cross-coupled pair
XM3 OA OB XP VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, the capacitors below set the speed
XM4 OB OA XN VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, the capacitors below set the speed
XM5 OA OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, the capacitors below set the speed
XM6 OB OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, the capacitors below set the speed

* reset
XMR1 OA CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears in a few ns
XMR2 OB CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears in a few ns
XMR3 XP CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears in a few ns
XMR4 XN CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears in a few ns

* slow-down capacitors
* these stretch the regeneration to a few ns, so transient runs with 0.1 to 2 ns time
* steps still resolve the decision. without them ngspice flipped decisions at ff_hot.
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 ff
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 ff
XCOA OA VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 ff
XCOB OB VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 ff

* output inverters, equal load on both sides
XMIAN RB OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMIAP RB OA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMIBN SB OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMIBP SB OB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* nand sr latch, Q set when OB wins (INP above INN)
XMQN1 Q SB NQ1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, twice minimum
XMQN2 NQ1 QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, twice minimum
XMQP1 Q SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMBN1 QB RB NB1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, twice minimum
XMBN2 NB1 Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked, twice minimum
XMBP1 QB RB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XMBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

.ends
