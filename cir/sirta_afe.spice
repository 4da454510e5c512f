.subckt sirta_afe VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD BIT

XBIAS VDD VSS VCM IOPA ISF IOTA ICMP sirta_bias
XRETIME VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD DRV REF P1 P2 CMPCK RST sirta_retime

* bridge and its drive
XDRIVE VDD VSS DRV DP DN sirta_drive
XBRIDGE DP DN YP YN VSS sirta_bridge

* DRV gets a second chain input as a dummy, because REF drives two choppers and the
* retime buffers must see equal loads to hold the DRV-to-REF skew over supply
XDRVLOAD VDD VSS DRV VSS VSS VSS VSS sirta_chopper

* loop filter and quantizer
XINT1 VDD VSS YP YN REF RST VCM IOPA ISF BP BN sirta_int1
XINT2 VDD VSS BP BN P1 P2 RST VCM IOTA LP LN sirta_int2
XCOMP VDD VSS LP LN CMPCK BIT BITB sirta_comp

* wire loads, estimates until extraction
XWDRV DRV VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to the drive
XWREF REF VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to both choppers
XWYP YP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from bridge to int1
XWYN YN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from bridge to int1
XWBP BP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int1 to int2
XWBN BN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int1 to int2
XWLP LP VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int2 to the comparator
XWLN LN VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ estimate, 20 ff from int2 to the comparator
XWBIT BIT VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ estimate, 30 ff of route to the logic

.ends sirta_afe
