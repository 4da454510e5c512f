.subckt sirta_afe VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD BIT

XBIAS VDD VSS VCM IOPA ISF IOTA ICMP sirta_bias
XRETIME VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD DRV REF P1 P2 CMPCK RST sirta_retime

* bridge and its drive
XDRIVE VDD VSS DRV DP DN sirta_drive
XBRIDGE DP DN YP YN VSS sirta_bridge

* copy of the op-amp's chopper clock inverters and their switch gates
* REF drives the demodulator's chain and that inverter pair, DRV the drive chain and this copy,
* so both retime buffers carry equal loads and the DRV-to-REF skew holds over supply
XLDI1N LDB DRV VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.295 as=0.295 pd=2.59 ps=2.59
XLDI1P LDB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.7375 as=0.7375 pd=5.59 ps=5.59
XLDI2N LDD LDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.295 as=0.295 pd=2.59 ps=2.59
XLDI2P LDD LDB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.7375 as=0.7375 pd=5.59 ps=5.59
XLDS1 VSS LDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ switch gate, channel on vss
XLDS2 VSS LDB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ switch gate, channel on vss
XLDS3 VSS LDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ switch gate, channel on vss
XLDS4 VSS LDD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.475 as=1.475 pd=10.59 ps=10.59 $ switch gate, channel on vss
XLDW DRV VSS sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 $ 33 ff at tt for the 28.6 ff of wiring on the drawn op-amp's ck pin, as extracted

* loop filter and quantizer
XINT1 VDD VSS YP YN REF RST VCM IOPA ISF BP BN sirta_int1
XINT2 VDD VSS BP BN P1 P2 RST VCM IOTA LP LN sirta_int2
XCOMP VDD VSS LP LN CMPCK BIT BITB sirta_comp

* wire loads, estimates until extraction
XWDRV DRV VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to the drive
XWREF REF VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to the demodulator and the op-amp
XWYP YP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from bridge to int1
XWYN YN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from bridge to int1
XWBP BP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int1 to int2
XWBN BN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int1 to int2
XWLP LP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int2 to the comparator
XWLN LN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int2 to the comparator
XWBIT BIT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to the logic

.ends sirta_afe
