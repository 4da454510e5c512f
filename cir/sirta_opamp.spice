.subckt sirta_opamp VDD VSS INP INN OUTP OUTN SENP SENN CMC VCM IB CK

* bias reference
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ long l so the tail copies ib within a few percent
XMR NREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 5 ua into the nmos reference
XMRN NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, leaves the cmfb tails 0.1 v
XMON PB NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 ua into the output-stage reference
XMOB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same l as the output pmos, so their ratio holds
XMRL NLD IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 ua into the load reference
XMLD NLD NLD SLD VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/16 of a load
XRLD SLD VSS VSS sky130_fd_pr__res_high_po W=1 L=232 $ 16 load resistors

* cascode gates
* vcp hangs from the tail, so the pair keeps its drain-source voltage whatever the supply
XMCP VCP VCP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 0.15 v above the cascode's vsg
XMCPN VCP NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua
XMTB VTC VTC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, leaves 0.15 v across the tail
XMTBN VTC NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua
XMCNP VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 ua
XMCN VCN VCN SCN VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=2 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ the cascode at 4 times its density
XRCN SCN VSS VSS sky130_fd_pr__res_high_po W=1 L=232 $ the load resistor's drop

* first stage, telescopic
XMT TS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=800 L=2 nf=40 ad=232 as=232 pd=1623.2 ps=1623.2 $ 20 diode units, 100 ua
XMTC TAIL VTC TS VDD sky130_fd_pr__pfet_01v8_lvt W=400 L=0.5 nf=20 ad=116 as=116 pd=811.6 ps=811.6 $ cascode, so the tail current does not follow the input common mode
XM1 DA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=16 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ moderate inversion for noise, well on vdd for headroom when hot
XM2 DB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=16 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ moderate inversion for noise, well on vdd for headroom when hot
XM1C YA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=16 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ weak inversion, small vsd
XM2C YB VCP DB VDD sky130_fd_pr__pfet_01v8_lvt W=320 L=0.5 nf=16 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ weak inversion, small vsd
XM3C YA VCN SA VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ moderate inversion, small vds
XM4C YB VCN SB VSS sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48 $ moderate inversion, small vds
XM3 SA NLD RA VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32 $ 40 ua, wide for a small vdsat, degenerated for low noise
XM4 SB NLD RB VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=4 ad=18.56 as=18.56 pd=130.32 ps=130.32 $ 40 ua, wide for a small vdsat, degenerated for low noise
XR3 RA VSS VSS sky130_fd_pr__res_high_po W=1 L=14.5 $ 0.2 v, its noise current a quarter of the load transistor's undegenerated
XR4 RB VSS VSS sky130_fd_pr__res_high_po W=1 L=14.5 $ 0.2 v, its noise current a quarter of the load transistor's undegenerated
XMKA SA NK KA VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the rest of the pair current, under common-mode control
XMKB SB NK KB VSS sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the rest of the pair current, under common-mode control
XRKA KA VSS VSS sky130_fd_pr__res_high_po W=1 L=58 $ 0.2 v as in the load
XRKB KB VSS VSS sky130_fd_pr__res_high_po W=1 L=58 $ 0.2 v as in the load

* output chopper, ck high straight
XCKIN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKIP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCKDN CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKDP CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XSWA YA CKD XA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 1.5 kohm at 0.7 v, ss, -40 c, 1.6 v
XSWB YB CKD XB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 1.5 kohm at 0.7 v, ss, -40 c, 1.6 v
XSXA YA CKB XB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 1.5 kohm at 0.7 v, ss, -40 c, 1.6 v
XSXB YB CKB XA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ under 1.5 kohm at 0.7 v, ss, -40 c, 1.6 v

* first-stage common mode
* the miller nodes are compared with a copy of the output nmos at its design current
XMXR REFX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 ua
XMXD REFX REFX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.2 L=2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1/12 of the output nmos
XMQT1 QT1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua
XMQT2 QT2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 ua
XMQA QP XA QT1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XMQB QR REFX QT1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XMQC QP XB QT2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XMQD QR REFX QT2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion
XMQR QR QR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drain voltage as the sense side
XMQP QP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense mirror
XMQM NK QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense mirror
XMKD NK NK KD VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 ua, 4 times into each sink
XRKD KD VSS VSS sky130_fd_pr__res_high_po W=1 L=232 $ 4 sink resistors

* output stage
* the nmos is driven directly and the pmos through cb, so both carry signal
XM5P OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ 30 ua, moderate inversion keeps xa low when hot
XM5N OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ 30 ua, moderate inversion keeps xb low when hot
XM6P OUTP GA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 $ 55 ua, fewer than 11 diode units because its drain sits near 1.2 v
XM6N OUTN GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=10 ad=46.4 as=46.4 pd=325.8 ps=325.8 $ 55 ua, fewer than 11 diode units because its drain sits near 1.2 v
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
XCC1A XA CMA XA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ twice cc
XCC2A ZA CMA ZA VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ twice cc
XCC1B XB CMB XB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ twice cc
XCC2B ZB CMB ZB VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ twice cc
XRMA VDD CMA VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ about 200 kohm, corner near 100 khz, settles in microseconds
XRMB VDD CMB VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ about 200 kohm, corner near 100 khz, settles in microseconds
XRZA ZA OUTP VSS sky130_fd_pr__res_high_po W=1 L=8 $ above 1/gm2, zero into the left half plane below the second pole
XRZB ZB OUTN VSS sky130_fd_pr__res_high_po W=1 L=8 $ above 1/gm2, zero into the left half plane below the second pole

* replica follower
XMRS REPL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 ua as in the follower cell
XMRF VSS VCM REPL REPL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as in the follower cell

* cmfb, two pairs so a differential swing on the sense inputs gives no common-mode error
XMT1 CT1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 ua
XMT2 CT2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 ua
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
XMI0 CMC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a diode unit, 2.5 ua standing current
XMCM CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua, mirrored 6 times into the sinks

.ends
