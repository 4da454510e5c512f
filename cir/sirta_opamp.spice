.subckt sirta_opamp VDD VSS INP INN OUTP OUTN SENP SENN CMC VCM IB

* bias reference
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ long l so the tail copies ib within a few percent
XMR NREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 5 ua into the nmos reference
XMRN NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, leaves the cmfb tails 0.1 v
XMON PB NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 ua into the output-stage reference
XMOB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same l as the output pmos, so their ratio holds

* input stage
* the outputs swap plates at every REF edge, so the pair sees a step of about the integrator swing.
* a pair near weak inversion is overdriven by it, and the lost charge grows with the swing and so with vdd.
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=800 L=2 nf=40 ad=232 as=232 pd=1623.2 ps=1623.2 $ 20 diode units, 100 ua
XM1 XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=48 L=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ strong inversion for a wide linear range against the chopper step, well on the source for tail headroom when cold
XM2 XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=48 L=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ strong inversion for a wide linear range against the chopper step, well on the source for tail headroom when cold
XM3A XA CMX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ strong inversion, about half the pair's gm for noise
XM3B XB CMX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ strong inversion, about half the pair's gm for noise

* first-stage common mode
* the loads see cmx as a diode for common mode only, through two long triode devices
XMSA XA VDD CMX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ several hundred kohm, above the stage's ro
XMSB XB VDD CMX VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ several hundred kohm, above the stage's ro
XCXA XA CMX sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pf keeps x low for common mode above the triode corner
XCXB XB CMX sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pf keeps x low for common mode above the triode corner

* output stage
* the nmos is driven directly and the pmos through cb, so both carry signal
XM5P OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9.6 L=2 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 0.8 of the load, 40 ua
XM5N OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9.6 L=2 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 0.8 of the load, 40 ua
XM6P OUTP GA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=170 L=1 nf=10 ad=49.3 as=49.3 pd=345.8 ps=345.8 $ 55 ua, fewer than 11 diode units because its drain sits near 1.2 v
XM6N OUTN GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=170 L=1 nf=10 ad=49.3 as=49.3 pd=345.8 ps=345.8 $ 55 ua, fewer than 11 diode units because its drain sits near 1.2 v
XCBA GA XA sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pf against the pmos gate
XCBB GB XB sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pf against the pmos gate
XRGA PB GA VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ about 400 kohm, its noise at 500 khz is filtered by cb
XRGB PB GB VSS sky130_fd_pr__res_high_po W=0.35 L=400 $ about 400 kohm, its noise at 500 khz is filtered by cb

* common-mode sink
* at full cmfb swing it outpulls the pmos, so outputs stuck high with the pair cut off still recover
XM7P OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 times the cmc diode, 15 ua nominal, 75 ua at full swing
XM7N OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 times the cmc diode, 15 ua nominal, 75 ua at full swing

* compensation
* r_b in sirta_bias is sky130_fd_pr__res_high_po and the pair's gm follows 1/r_b. cc is a pair of
* inverted sky130_fd_pr__nfet_01v8_lvt capacitors in series, gates lifted to vdd through a high_po
* resistor, because the kit's corners move the mim capacitor with r_b but leave the gate oxide alone
XCC1A XA CMA XA VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 pf, twice cc, gbw near 40 mhz
XCC2A ZA CMA ZA VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 pf, twice cc, gbw near 40 mhz
XCC1B XB CMB XB VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 pf, twice cc, gbw near 40 mhz
XCC2B ZB CMB ZB VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 2.5 pf, twice cc, gbw near 40 mhz
XRMA VDD CMA VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ about 200 kohm, corner near 100 khz, settles in microseconds
XRMB VDD CMB VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ about 200 kohm, corner near 100 khz, settles in microseconds
XRZA ZA OUTP VSS sky130_fd_pr__res_high_po W=1 L=8 $ above 1/gm2, zero into the left half plane below the second pole
XRZB ZB OUTN VSS sky130_fd_pr__res_high_po W=1 L=8 $ above 1/gm2, zero into the left half plane below the second pole

* replica follower
XMRS REPL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 5 ua as in the follower cell
XMRF VSS VCM REPL REPL sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as in the follower cell

* cmfb, two pairs so a differential swing on the sense inputs gives no common-mode error
XMT1 CT1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 ua
XMT2 CT2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 ua
XMA1 CA SENP CT1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, cm loop gain set here
XMB1 CB REPL CT1 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, cm loop gain set here
XMA2 CA SENN CT2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, cm loop gain set here
XMB2 CB REPL CT2 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, cm loop gain set here
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sense side mirror
XMPB CMC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sense side mirror
XMPC CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference side mirror
XMPD ND CB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference side mirror
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference side mirror
XMNE CMC ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference side mirror
XMI0 CMC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half a diode unit, 2.5 ua standing current
XMCD CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua, mirrored 6 times into the sinks

.ends
