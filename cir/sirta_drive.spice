* sirta_chopper's driver copies this chain device for device, so change both together
.subckt sirta_drive VDD VSS DRV DP DN

* split
XMI0N DRVB DRV VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay matched to the gate
XMI0P DRVB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; delay matched to the gate
XMT0N DRVT VDD DRV VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, delay match
XMT0P DRVT VSS DRV VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; always on, delay match

* dp chain
XMA1N PA1 DRVB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper 1
XMA1P PA1 DRVB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; taper 1
XMA2N PA2 PA1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=2 mult=2 ad=0.75 as=1.475 pd=5.3 ps=10.59 ; taper 10
XMA2P PA2 PA1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=5 mult=5 ad=0.895 as=0.895 pd=6.36 ps=6.36 ; taper 10
XMA3N DP PA2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=12 mult=12 ad=0.75 as=0.871 pd=5.3 ps=6.182 ; ron under 25 ohm at ss 1.6 v 125 c
XMA3P DP PA2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=44 mult=44 ad=0.75 as=0.783 pd=5.3 ps=5.54 ; ron under 25 ohm at ss 1.6 v -40 c

* dn chain
XMB1N NA1 DRVT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; taper 1
XMB1P NA1 DRVT VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; taper 1
XMB2N NA2 NA1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=2 mult=2 ad=0.75 as=1.475 pd=5.3 ps=10.59 ; taper 10
XMB2P NA2 NA1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=5 mult=5 ad=0.895 as=0.895 pd=6.36 ps=6.36 ; taper 10
XMB3N DN NA2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=12 mult=12 ad=0.75 as=0.871 pd=5.3 ps=6.182 ; ron under 25 ohm at ss 1.6 v 125 c
XMB3P DN NA2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=44 mult=44 ad=0.75 as=0.783 pd=5.3 ps=5.54 ; ron under 25 ohm at ss 1.6 v -40 c

.ends sirta_drive
