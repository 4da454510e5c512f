* continuous-time cmfb. two source-degenerated pmos pairs compare OUTP and OUTN with VCM,
* the reference halves feed the diode at CMC, and the nmos loads mirror it.
.subckt sirta_ota VDD VSS INP INN OUTP OUTN CMC VCM IB

* bias diode
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 5 ua reference, long l for mirror accuracy

* tail, 20 ua
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ 4x the diode, 2 um fingers as in every mirror device

* input pair
XM1 OUTN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ moderate inversion, small gate load on the summing node
XM2 OUTP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ moderate inversion, small gate load on the summing node

* nmos loads
XM3 OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2x the cmc diode in equal fingers, vdsat near 0.15 v for swing
XM4 OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 2x the cmc diode in equal fingers, vdsat near 0.15 v for swing

* cmfb current sources, 2.5 ua each
XMC1 SA1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode
XMC2 SA2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode
XMC3 SB1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode
XMC4 SB2 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode

* cmfb pairs
XMA1 VSS OUTP SA1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense, weak inversion
XMA2 CMC VCM SA2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, matches the sense device
XMB1 VSS OUTN SB1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense, weak inversion
XMB2 CMC VCM SB2 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, matches the sense device

* degeneration
XRA SA1 SA2 VSS sky130_fd_pr__res_high_po W=0.35 L=80 $ 75 kohm, keeps the sensed mean linear to about 0.25 v a side
XRB SB1 SB2 VSS sky130_fd_pr__res_high_po W=0.35 L=80 $ 75 kohm, keeps the sensed mean linear to about 0.25 v a side

* cmc diode
XMD CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua from both reference halves

.ends
