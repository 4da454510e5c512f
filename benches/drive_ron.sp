drive_ron: on-resistance of the drive's four output devices at the corner's supply

vdd vdd 0 {vdd}

* drv low: dp pulled down by XMA3N, dn pulled up by XMB3P
vdrvlo drvlo 0 0
xlo vdd 0 drvlo dplo dnlo sirta_drive

* drv high: dp pulled up by XMA3P, dn pulled down by XMB3N
vdrvhi drvhi 0 {vdd}
xhi vdd 0 drvhi dphi dnhi sirta_drive

* test currents of 0 and 100 uA, into a low output and out of a high one; the difference of the
* two points leaves out the off device's leakage when hot
vsweep sweep 0 0
glo_dp 0 dplo sweep 0 1m
glo_dn dnlo 0 sweep 0 1m
ghi_dp dphi 0 sweep 0 1m
ghi_dn 0 dnhi sweep 0 1m

.dc vsweep 0 0.1 0.1

.meas dc dplo_0 find v(dplo) at=0
.meas dc dplo_1 find v(dplo) at=0.1
.meas dc dnlo_0 find v(dnlo) at=0
.meas dc dnlo_1 find v(dnlo) at=0.1
.meas dc dphi_0 find v(dphi) at=0
.meas dc dphi_1 find v(dphi) at=0.1
.meas dc dnhi_0 find v(dnhi) at=0
.meas dc dnhi_1 find v(dnhi) at=0.1

.meas dc r_dp_n_ohm param='(dplo_1 - dplo_0) / 100u'
.meas dc r_dn_p_ohm param='(dnlo_0 - dnlo_1) / 100u'
.meas dc r_dp_p_ohm param='(dphi_0 - dphi_1) / 100u'
.meas dc r_dn_n_ohm param='(dnhi_1 - dnhi_0) / 100u'
.meas dc r_ohm param='max(max(r_dp_n_ohm, r_dn_p_ohm), max(r_dp_p_ohm, r_dn_n_ohm))'

* the outputs must sit at their rails with no test current
.meas dc rail_error_v param='max(max(abs(dplo_0), abs(vdd - dnlo_0)), max(abs(vdd - dphi_0), abs(dnhi_0)))'
.end
