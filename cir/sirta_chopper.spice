.subckt sirta_chopper VDD VSS CK AP AN BP BN

* driver chain, a copy of the bridge drive
XMI0N CKB CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the drive chain
XMI0P CKB CK VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the drive chain
XMT0N CKT VDD CK VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the drive chain
XMT0P CKT VSS CK VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the drive chain

XMA1N PA1 CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the drive chain
XMA1P PA1 CKB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the drive chain
XMA2N PA2 PA1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=2 mult=2 ad=0.75 as=1.475 pd=5.3 ps=10.59 $ copy of the drive chain
XMA2P PA2 PA1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=5 mult=5 ad=0.895 as=0.895 pd=6.36 ps=6.36 $ copy of the drive chain
XMA3N CKP PA2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=12 mult=12 ad=0.75 as=0.871 pd=5.3 ps=6.182 $ copy of the drive chain
XMA3P CKP PA2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=44 mult=44 ad=0.75 as=0.783 pd=5.3 ps=5.54 $ copy of the drive chain

XMB1N NA1 CKT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the drive chain
XMB1P NA1 CKT VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ copy of the drive chain
XMB2N NA2 NA1 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=2 mult=2 ad=0.75 as=1.475 pd=5.3 ps=10.59 $ copy of the drive chain
XMB2P NA2 NA1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=5 mult=5 ad=0.895 as=0.895 pd=6.36 ps=6.36 $ copy of the drive chain
XMB3N CKN NA2 VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=12 mult=12 ad=0.75 as=0.871 pd=5.3 ps=6.182 $ copy of the drive chain
XMB3P CKN NA2 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 m=44 mult=44 ad=0.75 as=0.783 pd=5.3 ps=5.54 $ copy of the drive chain

* dummy loads
* ckp and ckn must see what dp and dn see at the bridge, so the chopper edge follows the drive edge over supply
* the bridge loads dp through cs and its first resistor segments, far less than the whole resistor's 0.4 pf
XCDP CKP VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 72 ff, with the switch gates ckp lands within 10 ps of dp
XCDN CKN VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 72 ff, with the switch gates ckp lands within 10 ps of dp

* the drawn drive's wiring, from its extraction, node for node
* each coupling between an inverter's input and output counts twice on the input and once on the output
XWCK CK VSS sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 $ 4.2 ff
XWCKB CKB VSS sky130_fd_pr__cap_mim_m3_1 W=1.14 L=1.14 $ 3.3 ff
XWCKT CKT VSS sky130_fd_pr__cap_mim_m3_1 W=1.14 L=1.14 $ 3.3 ff
XWPA1 PA1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.69 L=1.69 $ 6.8 ff
XWNA1 NA1 VSS sky130_fd_pr__cap_mim_m3_1 W=1.69 L=1.69 $ 6.8 ff
XWPA2 PA2 VSS sky130_fd_pr__cap_mim_m3_1 W=3.26 L=3.26 $ 23 ff
XWNA2 NA2 VSS sky130_fd_pr__cap_mim_m3_1 W=3.26 L=3.26 $ 23 ff
XWPA2P CKP PA2 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 $ 8.2 ff from the output straps to the gate bars
XWNA2N CKN NA2 sky130_fd_pr__cap_mim_m3_1 W=1.87 L=1.87 $ 8.2 ff from the output straps to the gate bars
XWCKP CKP VSS sky130_fd_pr__cap_mim_m3_1 W=5.52 L=5.52 $ 64 ff of output straps and plates
XWCKN CKN VSS sky130_fd_pr__cap_mim_m3_1 W=5.52 L=5.52 $ 64 ff of output straps and plates

* ck high, straight
XS1N AP CKP BP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm near 0.5 v at 1.6 v
XS1P AP CKN BP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the nmos charge
XS2N AN CKP BN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm near 0.5 v at 1.6 v
XS2P AN CKN BN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the nmos charge

* ck low, crossed
XS3N AP CKN BN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm near 0.5 v at 1.6 v
XS3P AP CKP BN VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the nmos charge
XS4N AN CKN BP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm near 0.5 v at 1.6 v
XS4P AN CKP BP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the nmos charge

.ends
