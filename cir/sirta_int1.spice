.subckt sirta_int1 VDD VSS YP YN REF RST VCM IOPA ISF BP BN

* op-amp, its cmfb senses the follower outputs, its output chopper runs on ref
XOPAMP VDD VSS YP YN OP ON BP BN CMC VCM IOPA REF sirta_opamp

* demodulator, on the same clock as the op-amp's own chopper so the loop stays negative in both states
XCHIN VDD VSS REF YP YN SP SN sirta_chopper

* integrating capacitors, bottom plate on the output side
XCINTP SP ON sky130_fd_pr__cap_mim_m3_1 W=107 L=107 $ 23 pf
XCINTN SN OP sky130_fd_pr__cap_mim_m3_1 W=107 L=107 $ 23 pf

* reset
XRSTIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small local inverter
XRSTIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small local inverter
XRSPN SP RST ON VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 23 pf reset in tens of ns, long l for leakage when off
XRSPP SP RSTB ON VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 23 pf reset in tens of ns, long l for leakage when off
XRSNN SN RST OP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 23 pf reset in tens of ns, long l for leakage when off
XRSNP SN RSTB OP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 23 pf reset in tens of ns, long l for leakage when off

* input common-mode hold
* back-to-back pseudo-resistors to vcm with the well on the middle node, far above 50 mohm
XHPA YP YP HP HP sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, gohm range
XHPB VCM VCM HP HP sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, gohm range
XHNA YN YN HN HN sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, gohm range
XHNB VCM VCM HN HN sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ subthreshold, gohm range

* buffers to the second integrator
XFOLLOW VDD VSS OP ON BP BN ISF sirta_sfbuf

* wire loads, estimates until extraction
XWYP YP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff
XWYN YN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff
XWSP SP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff
XWSN SN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff
XWOP OP VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ estimate, 0.25 pf of c_int bottom plate and wiring
XWON ON VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ estimate, 0.25 pf of c_int bottom plate and wiring
XWBP BP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff
XWBN BN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff

.ends
