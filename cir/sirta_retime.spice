.subckt sirta_retime VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD DRV REF P1 P2 CMPCK RST
* every flop is the same master-slave with the same output stage and load, so that drv and ref
* keep their skew over supply; the falling-edge flops take the two clock phases the other way round.
* a long weak inverter holds each latch node while its transmission gate is off, which the gate
* overpowers when it opens

* clock phases
XCKNN CKN CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twelve gates, edge near 100 ps
XCKNP CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve gates, edge near 100 ps
XCKPN CKP CKN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twelve gates, edge near 100 ps
XCKPP CKP CKN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twelve gates, edge near 100 ps

* drv, rising edge
XDRVM1N DRVD CKN DRVM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is low
XDRVM1P DRVD CKP DRVM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is low
XDRVM2N DRVMB DRVM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XDRVM2P DRVMB DRVM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XDRVM3N DRVM DRVMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XDRVM3P DRVM DRVMB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XDRVS1N DRVMB CKP DRVS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is high
XDRVS1P DRVMB CKN DRVS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is high
XDRVON DRV DRVS VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XDRVOP DRV DRVS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XDRVS3N DRVS DRV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XDRVS3P DRVS DRV VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate

* ref, rising edge
XREFM1N REFD CKN REFM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is low
XREFM1P REFD CKP REFM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is low
XREFM2N REFMB REFM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XREFM2P REFMB REFM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XREFM3N REFM REFMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XREFM3P REFM REFMB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XREFS1N REFMB CKP REFS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is high
XREFS1P REFMB CKN REFS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is high
XREFON REF REFS VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XREFOP REF REFS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XREFS3N REFS REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XREFS3P REFS REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate

* p1, rising edge
XP1M1N P1D CKN P1M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is low
XP1M1P P1D CKP P1M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is low
XP1M2N P1MB P1M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP1M2P P1MB P1M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XP1M3N P1M P1MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XP1M3P P1M P1MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XP1S1N P1MB CKP P1S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is high
XP1S1P P1MB CKN P1S VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is high
XP1ON P1 P1S VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XP1OP P1 P1S VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XP1S3N P1S P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XP1S3P P1S P1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate

* rst, rising edge
XRSTM1N RSTD CKN RSTM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is low
XRSTM1P RSTD CKP RSTM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is low
XRSTM2N RSTMB RSTM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XRSTM2P RSTMB RSTM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XRSTM3N RSTM RSTMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XRSTM3P RSTM RSTMB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XRSTS1N RSTMB CKP RSTS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is high
XRSTS1P RSTMB CKN RSTS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is high
XRSTON RST RSTS VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XRSTOP RST RSTS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XRSTS3N RSTS RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XRSTS3P RSTS RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate

* p2, falling edge
XP2M1N P2D CKP P2M VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is high
XP2M1P P2D CKN P2M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is high
XP2M2N P2MB P2M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP2M2P P2MB P2M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XP2M3N P2M P2MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XP2M3P P2M P2MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XP2S1N P2MB CKN P2S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is low
XP2S1P P2MB CKP P2S VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is low
XP2ON P2 P2S VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XP2OP P2 P2S VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XP2S3N P2S P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XP2S3P P2S P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate

* cmpck, falling edge
XCMM1N CMPCKD CKP CMM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master open while clk is high
XCMM1P CMPCKD CKN CMM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master open while clk is high
XCMM2N CMMB CMM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XCMM2P CMMB CMM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XCMM3N CMM CMMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XCMM3P CMM CMMB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, a tenth of the gate
XCMS1N CMMB CKN CMS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave open while clk is low
XCMS1P CMMB CKP CMS VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave open while clk is low
XCMON CMPCK CMS VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ output stage of a buf_2
XCMOP CMPCK CMS VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage of a buf_2
XCMS3N CMS CMPCK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
XCMS3P CMS CMPCK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, a tenth of the gate
.ends sirta_retime
