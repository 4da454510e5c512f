* the BP sampling capacitor transfers into SUMN, whose integrating capacitor drives LP, and
* the feedforward capacitors cross over, so LP-LN rises with BP-BN on both paths.
* P1 refers the sampling capacitors to VCM, which also sets the ota input common mode.
.subckt sirta_int2 VDD VSS BP BN P1 P2 RST VCM IOTA LP LN

* local complements
XNI1 P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XPI1 P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XNI2 P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XPI2 P2B P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates
XNI3 RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two switch gates
XPI3 RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, drives two switch gates

* sampling, P1
XNS1 BP P1 LSP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos carries the 1.15 v follower level
XPS1 BP P1B LSP VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos carries the 1.15 v follower level
XNS2 BN P1 LSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pmos carries the 1.15 v follower level
XPS2 BN P1B LSN VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos carries the 1.15 v follower level
XNS3 RSP P1 VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPS3 RSP P1B VCM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf
XNS4 RSN P1 VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPS4 RSN P1B VCM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf

* transfer, P2
XNT1 LSP P2 LSN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPT1 LSP P2B LSN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf
XNT2 RSP P2 SUMN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPT2 RSP P2B SUMN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf
XNT3 RSN P2 SUMP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPT3 RSN P2B SUMP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf

* reset across the integrating capacitors
XNR1 SUMN RST LP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPR1 SUMN RSTB LP VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf
XNR2 SUMP RST LN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, ron a few kohm against 0.1 pf
XPR2 SUMP RSTB LN VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, ron a few kohm against 0.1 pf

* sampling capacitors, 0.11 pf
XCSP RSP LSP sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ kt/c of 0.2 mv rms, far below the 0.126 v step
XCSN RSN LSN sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ kt/c of 0.2 mv rms, far below the 0.126 v step

* integrating capacitors, 2 units a side
XCIP1 SUMN LP sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ a2 = cs/ci = 0.5
XCIP2 SUMN LP sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ a2 = cs/ci = 0.5
XCIN1 SUMP LN sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ a2 = cs/ci = 0.5
XCIN2 SUMP LN sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ a2 = cs/ci = 0.5

* feedforward capacitors, 2 units a side
XCFP1 SUMN BN sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ f = cff/ci = 1
XCFP2 SUMN BN sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ f = cff/ci = 1
XCFN1 SUMP BP sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ f = cff/ci = 1
XCFN2 SUMP BP sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 $ f = cff/ci = 1

XOTA VDD VSS SUMP SUMN LP LN CMC VCM IOTA sirta_ota

* estimated wire loads (estimates, not extracted)
XWSP SUMP VSS sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 $ 5 ff
XWSN SUMN VSS sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 $ 5 ff
XWLP LP VSS sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ 13 ff, route to the comparator
XWLN LN VSS sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ 13 ff, route to the comparator
XWBP BP VSS sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ 13 ff, route from the followers
XWBN BN VSS sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 $ 13 ff, route from the followers

.ends
