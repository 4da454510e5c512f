.subckt sirta_bias VDD VSS VCM IOPA ISF IOTA ICMP

* constant-gm core, k = 4
XMP1 GP GP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm device, 2 um per ua, copied by the op-amp pair
XMP2A DC GP SB SB sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; k = 4 as four units of xmp1, own well
XMP2B DC GP SB SB sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; k = 4 as four units of xmp1, own well
XMP2C DC GP SB SB sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; k = 4 as four units of xmp1, own well
XMP2D DC GP SB SB sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; k = 4 as four units of xmp1, own well
XRB VDD SB VSS sky130_fd_pr__res_high_po W=1 L=48.7 ; 5 ua at tt, gm of xmp1 = 1/r_b
XMPC GN VPC DC DC sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; low vt and wide, keeps 0.4 v across xmp2 at 1.6 v

* cascode gate
XMPB VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; vsg sized for 0.3 v across xmpc
XMNPCB SPC GN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quarter unit, saves current
XMNPCT VPC GN SPC VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quarter unit, saves current

* nmos self-cascode mirror
XMN3B S3 GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMN3T GN GN S3 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device
XMN4B S4 GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMN4T GP GN S4 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device

* outputs
XMNIOPAB SIOPA GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMNIOPAT IOPA GN SIOPA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device, compliant to 0.35 v
XMNISFB SISF GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMNISFT ISF GN SISF VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device, compliant to 0.35 v
XMNIOTAB SIOTA GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMNIOTAT IOTA GN SIOTA VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device, compliant to 0.35 v
XMNICMPB SICMP GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long degeneration, matching
XMNICMPT ICMP GN SICMP VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8x the w/l of the bottom device, compliant to 0.35 v

* start-up
XMS1 STU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, well under 1 ua
XMS2 STU GN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers xms1 once gn is up
XMS3 GP STU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kick into the core
XMS4 VPC STU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; opens xmpc before the core runs

* vcm
* the replica diode sits near its zero-tc point over corners, so a divider of it gives a flat 0.5 v
XMPV VB GP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copy of xmp1
XMNVB SV VB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica of xmn3b
XMNVT VB VB SV VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; replica of xmn3t
XRV1 VB VD1 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV2 VD1 VD2 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV3 VD2 VD3 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV4 VD3 VD4 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV5 VD4 VCM VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV6 VCM VD6 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV7 VD6 VD7 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV8 VD7 VD8 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV9 VD8 VD9 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV10 VD9 VD10 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV11 VD10 VD11 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV12 VD11 VD12 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV13 VD12 VD13 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV14 VD13 VD14 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV15 VD14 VD15 VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XRV16 VD15 VSS VSS sky130_fd_pr__res_high_po W=1 L=70 ; unit, 11 of 16 below vcm, 2 ua in all
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 ; 2 pf, holds vcm against gate kickback

.ends sirta_bias
