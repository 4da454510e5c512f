.subckt sirta_retime VDD VSS CLK DRVD REFD P1D P2D CMPCKD RSTD DRV REF P1 P2 CMPCK RST
* every flop and buffer is the same cell with the same load, so that drv and ref keep their skew over supply

* falling-edge clock
XCKI CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkinv_1

* rising edge
XFDRV CLK DRVD VSS VSS VDD VDD QDRV sky130_fd_sc_hd__dfxtp_1
XFREF CLK REFD VSS VSS VDD VDD QREF sky130_fd_sc_hd__dfxtp_1
XFP1 CLK P1D VSS VSS VDD VDD QP1 sky130_fd_sc_hd__dfxtp_1
XFRST CLK RSTD VSS VSS VDD VDD QRST sky130_fd_sc_hd__dfxtp_1

* falling edge
XFP2 CLKB P2D VSS VSS VDD VDD QP2 sky130_fd_sc_hd__dfxtp_1
XFCMPCK CLKB CMPCKD VSS VSS VDD VDD QCMPCK sky130_fd_sc_hd__dfxtp_1

* output buffers
XBDRV QDRV VSS VSS VDD VDD DRV sky130_fd_sc_hd__buf_2
XBREF QREF VSS VSS VDD VDD REF sky130_fd_sc_hd__buf_2
XBP1 QP1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__buf_2
XBP2 QP2 VSS VSS VDD VDD P2 sky130_fd_sc_hd__buf_2
XBCMPCK QCMPCK VSS VSS VDD VDD CMPCK sky130_fd_sc_hd__buf_2
XBRST QRST VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2

.ends sirta_retime
