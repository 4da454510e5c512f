retime_check: each retime flop takes its input on the right clock edge, with the input moving 0.3 ns after the edge

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclk clks clk 50

* rising-edge inputs move 0.3 ns after a rising edge, falling-edge inputs 0.3 ns after a falling edge
vd ds 0 pwl(0 0 312.8n 0 313.1n {vdd} 562.8n {vdd} 563.1n 0 687.8n 0 688.1n {vdd} 812.8n {vdd} 813.1n 0)
rd ds d 200
vdf dfs 0 pwl(0 0 375.3n 0 375.6n {vdd} 625.3n {vdd} 625.6n 0 750.3n 0 750.6n {vdd} 875.3n {vdd} 875.6n 0)
rdf dfs df 200

* loads of the outputs in sirta_afe, roughly
xr vdd 0 clk d d d df df d drv ref p1 p2 cmpck rst sirta_retime
cdrv drv 0 60f
cref ref 0 60f
cp1 p1 0 30f
crst rst 0 30f
cp2 p2 0 30f
ccmpck cmpck 0 30f

.tran 0.05n 1.1u

* each output mid-period after the edges at 312.5, 562.5, 687.5 and 812.5 ns (rising) and
* 375, 625, 750 and 875 ns (falling): 0, 1, 0, 1 for both
.meas tran drv_1 find v(drv) at=400n
.meas tran drv_2 find v(drv) at=650n
.meas tran drv_3 find v(drv) at=775n
.meas tran drv_4 find v(drv) at=900n
.meas tran p2_1 find v(p2) at=470n
.meas tran p2_2 find v(p2) at=720n
.meas tran p2_3 find v(p2) at=845n
.meas tran p2_4 find v(p2) at=970n
.meas tran wrong param='(drv_1 > vdd/2) + (drv_2 < vdd/2) + (drv_3 > vdd/2) + (drv_4 < vdd/2) + (p2_1 > vdd/2) + (p2_2 < vdd/2) + (p2_3 > vdd/2) + (p2_4 < vdd/2)'
.meas tran clk_to_drv trig v(clk) val={vdd/2} rise=4 targ v(drv) val={vdd/2} td=437n rise=1
.meas tran clk_to_p2 trig v(clk) val={vdd/2} fall=4 targ v(p2) val={vdd/2} td=499n rise=1
.meas tran clk_to_drv_ns param='clk_to_drv*1e9'
.meas tran clk_to_p2_ns param='clk_to_p2*1e9'
.end
