.subckt sirta_sfbuf VDD VSS INP INN OUTP OUTN IB

* bias diode
XMD IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion for headroom, lvt keeps ib above 0.35 v

* current sources, 5 ua a side
XMCP OUTP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the diode, 0.1 v vdsat
XMCN OUTN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of the diode, 0.1 v vdsat

* followers, well tied to source
XMFP VSS INP OUTP OUTP sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, shift near vth
XMFN VSS INN OUTN OUTN sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, shift near vth

.ends
