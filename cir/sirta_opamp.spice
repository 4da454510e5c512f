.subckt sirta_opamp VDD VSS INP INN OUTP OUTN SENP SENN CMC VCM IB CK

* bias reference
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.8 as=6 pd=81.18 ps=40.6 $ long l so the tail copies ib within a few percent
XMR NREF IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2 ad=11.8 as=6 pd=81.18 ps=40.6 $ 5 ua into the nmos reference
XMRN NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ weak inversion, leaves the cmfb tails 0.1 v
XMON PB NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua into the output-stage reference
XMOB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ same l as the output pmos, so their ratio holds

* load reference, 1/16 of a load with its cascode, fed like the tail
XMRL NLC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=28 L=2 nf=2 ad=4.2 as=8.26 pd=28.6 ps=57.18 $ 3.5 ua
XMRLC NLD VTC NLC VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 nf=1 ad=4.13 as=4.13 pd=28.59 ps=28.59 $ tail cascode density, same drain voltage as the tail source
XMLDC NLD VCN LDD VSS sky130_fd_pr__nfet_01v8_lvt W=18.75 L=0.75 nf=1 ad=5.5313 as=5.5313 pd=38.09 ps=38.09 $ load cascode density, same drain voltage as the loads
XMLD LDD NLD SLD VSS sky130_fd_pr__nfet_01v8 W=10.8 L=2 nf=1 ad=3.186 as=3.186 pd=22.19 ps=22.19 $ 1/16 of a load
XRLD1 SLD RLD1 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02 $ 16 load resistors in series, each drawn as xr3
XRLD2 RLD1 RLD2 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD3 RLD2 RLD3 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD4 RLD3 RLD4 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD5 RLD4 RLD5 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD6 RLD5 RLD6 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD7 RLD6 RLD7 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD8 RLD7 RLD8 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD9 RLD8 RLD9 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD10 RLD9 RLD10 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD11 RLD10 RLD11 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD12 RLD11 RLD12 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD13 RLD12 RLD13 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD14 RLD13 RLD14 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD15 RLD14 RLD15 VSS sky130_fd_pr__res_high_po W=1.41 L=11.02
XRLD16 RLD15 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=11.02

* cascode gates
* vcp hangs from the tail, so the pair keeps its drain-source voltage whatever the supply
XMCP VCP VCP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=0.55 L=1 nf=1 ad=0.1623 as=0.1623 pd=1.69 ps=1.69 $ strong inversion, 0.1 to 0.2 v above the cascode's vsg
XMCPN VCP NREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.59 as=0.59 pd=4.59 ps=4.59 $ 1 ua
XMTB VTC VTC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.59 as=0.59 pd=4.59 ps=4.59 $ strong inversion, leaves 0.15 v across the tail
XMTBN VTC NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua
XMCNP VCN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.9 as=5.9 pd=40.59 ps=40.59 $ 2.5 ua
XMCN VCN VCN SCN VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=2 nf=1 ad=0.4425 as=0.4425 pd=3.59 ps=3.59 $ strong inversion, about 0.1 v above the load's vdsat
XRCN1 SCN RCN1 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2 $ the load resistor's drop, 10 in series
XRCN2 RCN1 RCN2 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN3 RCN2 RCN3 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN4 RCN3 RCN4 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN5 RCN4 RCN5 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN6 RCN5 RCN6 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN7 RCN6 RCN7 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN8 RCN7 RCN8 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN9 RCN8 RCN9 VSS sky130_fd_pr__res_high_po W=1.41 L=24.2
XRCN10 RCN9 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=24.2

* first stage, telescopic
XMT TS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=760 L=2 nf=38 ad=119.8 as=131.4 pd=811.98 ps=893.14 $ 19 diode units, 95 ua
XMTV TS QR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=36 L=1 nf=2 ad=10.62 as=10.62 pd=73.18 ps=73.18 $ 9 times the cmfb reference diode, 18 ua nominal
XMTC TAIL VTC TS VDD sky130_fd_pr__pfet_01v8_lvt W=440 L=0.5 nf=22 ad=71.8 as=71.8 pd=487.18 ps=487.18 $ cascode, so the tail current does not follow the input common mode
XM1 DA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=704 L=1.1 nf=32 ad=105.6 as=131.12 pd=713.6 ps=891.92 $ weak inversion for noise, well on vdd for headroom when hot, 1.1 um for gain when hot
XM2 DB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=704 L=1.1 nf=32 ad=105.6 as=105.6 pd=713.6 ps=713.6 $ weak inversion for noise, well on vdd for headroom when hot, 1.1 um for gain when hot
XM1C YA VCP DA VDD sky130_fd_pr__pfet_01v8_lvt W=360 L=0.75 nf=18 ad=54 as=59.8 pd=365.4 ps=405.98 $ weak inversion, short enough to keep the da pole above 100 mhz
XM2C YB VCP DB VDD sky130_fd_pr__pfet_01v8_lvt W=360 L=0.75 nf=18 ad=54 as=59.8 pd=365.4 ps=405.98 $ weak inversion, short enough to keep the db pole above 100 mhz
XM3C YA VCN SA VSS sky130_fd_pr__nfet_01v8_lvt W=300 L=0.75 nf=15 ad=47.9 as=47.9 pd=324.79 ps=324.79 $ moderate inversion, small vds
XM4C YB VCN SB VSS sky130_fd_pr__nfet_01v8_lvt W=300 L=0.75 nf=15 ad=47.9 as=47.9 pd=324.79 ps=324.79 $ moderate inversion, small vds
XM3 SA NLD RA VSS sky130_fd_pr__nfet_01v8 W=172.8 L=2 nf=12 ad=25.92 as=50.976 pd=176.4 ps=352.68 $ 56 ua, wide for a small vdsat
XM4 SB NLD RB VSS sky130_fd_pr__nfet_01v8 W=172.8 L=2 nf=12 ad=25.92 as=50.976 pd=176.4 ps=352.68 $ 56 ua, wide for a small vdsat
XR3 RA VSS VSS sky130_fd_pr__res_high_po W=1.41 L=11.02 $ 0.14 v, its noise current well under the undegenerated load's
XR4 RB VSS VSS sky130_fd_pr__res_high_po W=1.41 L=11.02 $ 0.14 v, its noise current well under the undegenerated load's

* output chopper, ck high straight
XCKIN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.295 as=0.295 pd=2.59 ps=2.59
XCKIP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.7375 as=0.7375 pd=5.59 ps=5.59
XCKDN CKD CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.295 as=0.295 pd=2.59 ps=2.59
XCKDP CKD CKB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.7375 as=0.7375 pd=5.59 ps=5.59
XSWA YA CKD XA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ lvt, 350 ohm at the stage output level of 0.58 v, ss, -40 c, 1.6 v
XSWB YB CKD XB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ lvt, 350 ohm at the stage output level of 0.58 v, ss, -40 c, 1.6 v
XSXA YA CKB XB VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ lvt, 350 ohm at the stage output level of 0.58 v, ss, -40 c, 1.6 v
XSXB YB CKB XA VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ lvt, 350 ohm at the stage output level of 0.58 v, ss, -40 c, 1.6 v

* first-stage common mode
* the miller nodes are compared with a copy of the output nmos at its design current, and the
* reference side steers part of the tail
XMXR REFX IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.72 as=4.72 pd=32.59 ps=32.59 $ 2 ua
XMXD REFX REFX VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.95 L=1.5 nf=1 ad=0.5753 as=0.5753 pd=4.49 ps=4.49 $ one finger of the output nmos
XMQT1 QT1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua
XMQT2 QT2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua
XMQA QP XA QT1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.72 as=2.4 pd=32.59 ps=16.3 $ weak inversion
XMQB QR REFX QT1 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.72 as=2.4 pd=32.59 ps=16.3 $ weak inversion
XMQC QP XB QT2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.72 as=2.4 pd=32.59 ps=16.3 $ weak inversion
XMQD QR REFX QT2 VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=1 ad=4.72 as=2.4 pd=32.59 ps=16.3 $ weak inversion
XMQP QP QP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.18 as=1.18 pd=8.59 ps=8.59 $ same drain voltage as the reference side
XMQR QR QR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.18 as=1.18 pd=8.59 ps=8.59 $ mirrored into the tail

* output stage, after the chopper
* the nmos is driven directly and the pmos through cb, so both carry signal
XM5P OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=27.3 L=1.5 nf=14 ad=4.095 as=4.6605 pd=31.5 ps=35.98 $ 28 ua, 14 fingers of the reference, moderate inversion keeps xa low when hot
XM5N OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=27.3 L=1.5 nf=14 ad=4.095 as=4.6605 pd=31.5 ps=35.98 $ 28 ua, 14 fingers of the reference, moderate inversion keeps xb low when hot
XM6P OUTP GA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=1 nf=10 ad=21 as=25.06 pd=143 ps=171.58 $ 44 ua, 14 times its reference, about 15 ua more than the nmos
XM6N OUTN GB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=140 L=1 nf=10 ad=21 as=25.06 pd=143 ps=171.58 $ 44 ua, 14 times its reference, about 15 ua more than the nmos
XCBA XA GA sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pf against the pmos gate, top plate on the miller node to keep the bottom plate's substrate capacitance off it
XCBB XB GB sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pf against the pmos gate, top plate on the miller node to keep the bottom plate's substrate capacitance off it
XRGA1 PB RGA1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15 $ about 400 kohm in 16 pieces, its noise at 500 khz is filtered by cb
XRGA2 RGA1 RGA2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA3 RGA2 RGA3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA4 RGA3 RGA4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA5 RGA4 RGA5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA6 RGA5 RGA6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA7 RGA6 RGA7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA8 RGA7 RGA8 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA9 RGA8 RGA9 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA10 RGA9 RGA10 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA11 RGA10 RGA11 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA12 RGA11 RGA12 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA13 RGA12 RGA13 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA14 RGA13 RGA14 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA15 RGA14 RGA15 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGA16 RGA15 GA VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB1 PB RGB1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15 $ about 400 kohm in 16 pieces, its noise at 500 khz is filtered by cb
XRGB2 RGB1 RGB2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB3 RGB2 RGB3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB4 RGB3 RGB4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB5 RGB4 RGB5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB6 RGB5 RGB6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB7 RGB6 RGB7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB8 RGB7 RGB8 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB9 RGB8 RGB9 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB10 RGB9 RGB10 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB11 RGB10 RGB11 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB12 RGB11 RGB12 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB13 RGB12 RGB13 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB14 RGB13 RGB14 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB15 RGB14 RGB15 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRGB16 RGB15 GB VSS sky130_fd_pr__res_high_po W=0.35 L=24.15

* common-mode sink
* at full cmfb swing it outpulls the pmos, so outputs stuck high with the pair cut off still recover
XM7P OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.54 as=3.54 pd=24.59 ps=24.59 $ 12 times the cmc diode, 15 to 35 ua nominal, above 75 ua at full swing
XM7N OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.54 as=3.54 pd=24.59 ps=24.59 $ 12 times the cmc diode, 15 to 35 ua nominal, above 75 ua at full swing

* compensation
* cc is a pair of inverted sky130_fd_pr__nfet_01v8_lvt capacitors in series, gates lifted to vdd
* through a high_po resistor, because the kit's corners move the mim capacitor with r_b (high_po in
* sirta_bias) but leave the gate oxide alone
XCC1A XA CMA XA VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=20 nf=2 ad=10.62 as=10.62 pd=73.18 ps=73.18 $ twice cc, gbw near 40 mhz at tt
XCC2A ZA CMA ZA VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=20 nf=2 ad=10.62 as=10.62 pd=73.18 ps=73.18 $ twice cc, gbw near 40 mhz at tt
XCC1B XB CMB XB VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=20 nf=2 ad=10.62 as=10.62 pd=73.18 ps=73.18 $ twice cc, gbw near 40 mhz at tt
XCC2B ZB CMB ZB VSS sky130_fd_pr__nfet_01v8_lvt W=36 L=20 nf=2 ad=10.62 as=10.62 pd=73.18 ps=73.18 $ twice cc, gbw near 40 mhz at tt
XRMA1 VDD RMA1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15 $ about 200 kohm in 8 pieces, corner near 100 khz, settles in microseconds
XRMA2 RMA1 RMA2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA3 RMA2 RMA3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA4 RMA3 RMA4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA5 RMA4 RMA5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA6 RMA5 RMA6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA7 RMA6 RMA7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMA8 RMA7 CMA VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB1 VDD RMB1 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15 $ about 200 kohm in 8 pieces, corner near 100 khz, settles in microseconds
XRMB2 RMB1 RMB2 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB3 RMB2 RMB3 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB4 RMB3 RMB4 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB5 RMB4 RMB5 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB6 RMB5 RMB6 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB7 RMB6 RMB7 VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRMB8 RMB7 CMB VSS sky130_fd_pr__res_high_po W=0.35 L=24.15
XRZA ZA OUTP VSS sky130_fd_pr__res_high_po W=1.41 L=11.725 $ above 1/gm2, zero into the left half plane below the second pole, longer puts rz*c_x in band
XRZB ZB OUTN VSS sky130_fd_pr__res_high_po W=1.41 L=11.725 $ above 1/gm2, zero into the left half plane below the second pole, longer puts rz*c_x in band

* replica follower
XMRS REPL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.9 as=5.9 pd=40.59 ps=40.59 $ 2.5 ua, half the follower cell
XMRF VSS VCM REPL REPL sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ half the follower cell, same vsg

* cmfb, two pairs so a differential swing on the sense inputs gives no common-mode error
XMT1 CT1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua
XMT2 CT2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ 2.5 ua
XMA1 CA SENP CT1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.18 as=0.6 pd=8.59 ps=4.3 $ strong inversion, cm loop gain set here, leaves the tail 0.1 v when hot
XMB1 CB REPL CT1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.18 as=0.6 pd=8.59 ps=4.3 $ strong inversion, cm loop gain set here, leaves the tail 0.1 v when hot
XMA2 CA SENN CT2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.18 as=0.6 pd=8.59 ps=4.3 $ strong inversion, cm loop gain set here, leaves the tail 0.1 v when hot
XMB2 CB REPL CT2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1 ad=1.18 as=0.6 pd=8.59 ps=4.3 $ strong inversion, cm loop gain set here, leaves the tail 0.1 v when hot
XMPA CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.95 as=1.5 pd=20.59 ps=10.3 $ sense side mirror
XMPB CMC CA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.95 as=1.5 pd=20.59 ps=10.3 $ sense side mirror
XMPC CB CB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.95 as=1.5 pd=20.59 ps=10.3 $ reference side mirror
XMPD ND CB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.95 as=1.5 pd=20.59 ps=10.3 $ reference side mirror
XMND ND ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ reference side mirror
XMNE CMC ND VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ reference side mirror
XMI0 CMC IB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.95 as=2.95 pd=20.59 ps=20.59 $ a quarter diode unit, 1.25 ua standing current
XMCM CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.295 as=0.295 pd=2.59 ps=2.59 $ 1.25 ua, mirrored 12 times into the sinks

.ends
