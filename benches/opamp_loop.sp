opamp_loop: first-integrator loops with the real bridge, drive and bias

* int1 is rebuilt here from the same leaf cells, capacitors and estimated loads as the
* sirta_int1 schematic, so that its differential loop can be broken at the op-amp input
* and its common-mode loop at CMC
.include $ROOT/cir/sirta_int2.spice

* a configuration that lists the op-amp alone still needs the other leaves; the drawn ones come
* from their own extractions (make gds), as in the configuration that lists them all
.include $ROOT/cir/sirta_bias.spice
.include $ROOT/cir/sirta_chopper.spice
.include $ROOT/cir/sirta_sfbuf.spice
.include $ROOT/cir/sirta_ota.spice
.include $ROOT/build/extraction/sirta_drive.spice
.include $ROOT/build/extraction/sirta_bridge.spice

vsupply vdd 0 {vdd}

* bias, drive held high, bridge, comparator bias returned to vdd
xbias vdd 0 vcm iopa isf iota icmp sirta_bias
vcmp vdd icmp 0
vdrv drvsrc 0 {vdd}
rdrv drvsrc drv 200
xdrive vdd 0 drv dp dn sirta_drive
xbridge dp dn yp yn 0 sirta_bridge

* reference and reset held static
vref refsrc 0 {vdd}
rref refsrc ref 200
vrst rstsrc 0 0
rrst rstsrc rst 200

* differential break at the op-amp input, series injection into a gate load
vinjp inp yp dc 0 ac 0.5
vinjn inn yn dc 0 ac -0.5

* current injection at the driving side of the break, live only in its own run; i(vinjp) flows from
* inp into yp, so the driving side takes the 1 a injected differentially plus i(vinjp)-i(vinjn)
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0

* op-amp, choppers, integrating capacitors, reset switches, hold, followers
vopamp vdd vdda 0
xopamp vdda 0 inp inn op on bp bn cmc vcm iopa ref sirta_opamp
xchin vdd 0 ref yp yn sp sn sirta_chopper
xcintp sp on sky130_fd_pr__cap_mim_m3_1 W=107 L=107
xcintn sn op sky130_fd_pr__cap_mim_m3_1 W=107 L=107
xrstin rstb rst 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrspn sp rst on 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrspp sp rstb on vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsnn sn rst op 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsnp sn rstb op vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpa yp yp hp hp sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhpb vcm vcm hp hp sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhna yn yn hn hn sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhnb vcm vcm hn hn sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfollow vdd 0 op on bp bn isf sirta_sfbuf

* estimated wire loads, as in the sirta_int1 schematic
xwyp yp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwyn yn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwsp sp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwsn sn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwop op 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xwon on 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xwbp bp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4
xwbn bn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* second integrator as the follower load, sampling (P1 high) or idle (P1 low)
* its reset is held on to give the OTA a dc point, which leaves its summing nodes virtual grounds as in P2
vp1 p1src 0 {vdd}
rp1 p1src p1 200
vp2 p2src 0 0
rp2 p2src p2 200
vrst2 rst2src 0 {vdd}
rrst2 rst2src rst2 200
xint2 vdd 0 bp bn p1 p2 rst2 vcm iota lp ln sirta_int2

* dc paths across c_int for the operating point, open over the measured band
lholdp sp on 1e6
lholdn sn op 1e6

* starting point near the intended state, which the op-amp's latched states lie far from; without the
* follower outputs, cmc and the tail, the drawn op-amp at ff_hot, 125 c with p1 high falls to the
* transient fallback and lands with 0.3 v between its outputs
.nodeset v(bp)=0.69 v(bn)=0.69 v(cmc)=0.64 v(xopamp.tail)=0.95 v(op)=0.5 v(on)=0.5 v(inp)=0.5 v(inn)=0.5 v(xopamp.xa)=0.64 v(xopamp.xb)=0.64 v(xopamp.ya)=0.64 v(xopamp.yb)=0.64

* common-mode loop at cmc by blackman's relation: the impedance at cmc with the loop live and with
* the sense inputs held, T = z_held/z_live - 1
icmc 0 cmc dc 0 ac 0
csenp bp 0 1e-21
csenn bn 0 1e-21

.control
op
let supply = v(vdd)
set supply_level = "$&supply"
let out_cm = (v(op)+v(on))/2
let cm_error_mv = 1000*(out_cm-v(vcm))
let opamp_ua = 1e6*i(vopamp)
print cm_error_mv opamp_ua

* REF high, P1 high
ac dec 40 10k 1g
let tv = -(v(yp)-v(yn))/(v(inp)-v(inn))
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let aol_db = db((v(op)-v(on))/(v(inp)-v(inn)))
meas ac fsv_hh when tv_db=0
meas ac phsv_hh find tv_ph at=fsv_hh
meas ac fol_hh when aol_db=0
set vrun_hh = $curplot
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 40 10k 1g
let ib = i(vinjp)-i(vinjn)
let ti = -(1+ib)/ib
let tv = {$vrun_hh}.tv
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fdm_hh when tdm_db=0
meas ac phdm_hh find tdm_ph at=fdm_hh
meas ac fpc_hh when tdm_ph=-180 fall=1
meas ac gdm_hh find tdm_db at=fpc_hh
set irun_hh = $curplot
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @icmc[acmag]=1
ac dec 40 10k 1g
let zlive = v(cmc)
set zrun = $curplot
alter @csenp[capacitance]=1
alter @csenn[capacitance]=1
ac dec 40 10k 1g
let tcm = v(cmc)/{$zrun}.zlive - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm_hh when tcm_db=0
meas ac phcm_hh find tcm_ph at=fcm_hh
set cmrun_hh = $curplot

* REF low, P1 high
alter vref dc=0
alter vp1 dc=$supply_level
alter @icmc[acmag]=0
alter @csenp[capacitance]=1e-21
alter @csenn[capacitance]=1e-21
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=-0.5
op
ac dec 40 10k 1g
let tv = -(v(yp)-v(yn))/(v(inp)-v(inn))
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let aol_db = db((v(op)-v(on))/(v(inp)-v(inn)))
meas ac fsv_lh when tv_db=0
meas ac phsv_lh find tv_ph at=fsv_lh
meas ac fol_lh when aol_db=0
set vrun_lh = $curplot
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 40 10k 1g
let ib = i(vinjp)-i(vinjn)
let ti = -(1+ib)/ib
let tv = {$vrun_lh}.tv
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fdm_lh when tdm_db=0
meas ac phdm_lh find tdm_ph at=fdm_lh
meas ac fpc_lh when tdm_ph=-180 fall=1
meas ac gdm_lh find tdm_db at=fpc_lh
set irun_lh = $curplot
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @icmc[acmag]=1
ac dec 40 10k 1g
let zlive = v(cmc)
set zrun = $curplot
alter @csenp[capacitance]=1
alter @csenn[capacitance]=1
ac dec 40 10k 1g
let tcm = v(cmc)/{$zrun}.zlive - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm_lh when tcm_db=0
meas ac phcm_lh find tcm_ph at=fcm_lh
set cmrun_lh = $curplot

* REF low, P1 low
alter vref dc=0
alter vp1 dc=0
alter @icmc[acmag]=0
alter @csenp[capacitance]=1e-21
alter @csenn[capacitance]=1e-21
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=-0.5
op
ac dec 40 10k 1g
let tv = -(v(yp)-v(yn))/(v(inp)-v(inn))
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let aol_db = db((v(op)-v(on))/(v(inp)-v(inn)))
meas ac fsv_ll when tv_db=0
meas ac phsv_ll find tv_ph at=fsv_ll
meas ac fol_ll when aol_db=0
set vrun_ll = $curplot
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 40 10k 1g
let ib = i(vinjp)-i(vinjn)
let ti = -(1+ib)/ib
let tv = {$vrun_ll}.tv
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fdm_ll when tdm_db=0
meas ac phdm_ll find tdm_ph at=fdm_ll
meas ac fpc_ll when tdm_ph=-180 fall=1
meas ac gdm_ll find tdm_db at=fpc_ll
set irun_ll = $curplot
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @icmc[acmag]=1
ac dec 40 10k 1g
let zlive = v(cmc)
set zrun = $curplot
alter @csenp[capacitance]=1
alter @csenn[capacitance]=1
ac dec 40 10k 1g
let tcm = v(cmc)/{$zrun}.zlive - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm_ll when tcm_db=0
meas ac phcm_ll find tcm_ph at=fcm_ll
set cmrun_ll = $curplot

* REF high, P1 low
alter vref dc=$supply_level
alter vp1 dc=0
alter @icmc[acmag]=0
alter @csenp[capacitance]=1e-21
alter @csenn[capacitance]=1e-21
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=-0.5
op
ac dec 40 10k 1g
let tv = -(v(yp)-v(yn))/(v(inp)-v(inn))
let tv_db = db(tv)
let tv_ph = 180/pi*cph(tv)
let aol_db = db((v(op)-v(on))/(v(inp)-v(inn)))
meas ac fsv_hl when tv_db=0
meas ac phsv_hl find tv_ph at=fsv_hl
meas ac fol_hl when aol_db=0
set vrun_hl = $curplot
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 40 10k 1g
let ib = i(vinjp)-i(vinjn)
let ti = -(1+ib)/ib
let tv = {$vrun_hl}.tv
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fdm_hl when tdm_db=0
meas ac phdm_hl find tdm_ph at=fdm_hl
meas ac fpc_hl when tdm_ph=-180 fall=1
meas ac gdm_hl find tdm_db at=fpc_hl
set irun_hl = $curplot
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0
alter @icmc[acmag]=1
ac dec 40 10k 1g
let zlive = v(cmc)
set zrun = $curplot
alter @csenp[capacitance]=1
alter @csenn[capacitance]=1
ac dec 40 10k 1g
let tcm = v(cmc)/{$zrun}.zlive - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm_hl when tcm_db=0
meas ac phcm_hl find tcm_ph at=fcm_hl
set cmrun_hl = $curplot

* if takes no {$run} prefix, so each state's figures are first copied into the last plot
let fol_hh = {$vrun_hh}.fol_hh
let fol_lh = {$vrun_lh}.fol_lh
let fol_ll = {$vrun_ll}.fol_ll
let fol_hl = {$vrun_hl}.fol_hl
let phsv_hh = {$vrun_hh}.phsv_hh
let phsv_lh = {$vrun_lh}.phsv_lh
let phsv_ll = {$vrun_ll}.phsv_ll
let phsv_hl = {$vrun_hl}.phsv_hl
let phdm_hh = {$irun_hh}.phdm_hh
let phdm_lh = {$irun_lh}.phdm_lh
let phdm_ll = {$irun_ll}.phdm_ll
let phdm_hl = {$irun_hl}.phdm_hl
let gdm_hh = {$irun_hh}.gdm_hh
let gdm_lh = {$irun_lh}.gdm_lh
let gdm_ll = {$irun_ll}.gdm_ll
let gdm_hl = {$irun_hl}.gdm_hl
let phcm_hh = {$cmrun_hh}.phcm_hh
let phcm_lh = {$cmrun_lh}.phcm_lh
let phcm_ll = {$cmrun_ll}.phcm_ll
let phcm_hl = {$cmrun_hl}.phcm_hl

* the worst of the four states
let fol = fol_hh
if fol_lh < fol
  let fol = fol_lh
end
if fol_ll < fol
  let fol = fol_ll
end
if fol_hl < fol
  let fol = fol_hl
end
let phsv = phsv_hh
if phsv_lh < phsv
  let phsv = phsv_lh
end
if phsv_ll < phsv
  let phsv = phsv_ll
end
if phsv_hl < phsv
  let phsv = phsv_hl
end
let phdm = phdm_hh
if phdm_lh < phdm
  let phdm = phdm_lh
end
if phdm_ll < phdm
  let phdm = phdm_ll
end
if phdm_hl < phdm
  let phdm = phdm_hl
end
let gdm = gdm_hh
if gdm_lh > gdm
  let gdm = gdm_lh
end
if gdm_ll > gdm
  let gdm = gdm_ll
end
if gdm_hl > gdm
  let gdm = gdm_hl
end
let phcm = phcm_hh
if phcm_lh < phcm
  let phcm = phcm_lh
end
if phcm_ll < phcm
  let phcm = phcm_ll
end
if phcm_hl < phcm
  let phcm = phcm_hl
end
let gbw_mhz = fol/1e6
let pm_deg = 180+phdm
let single_pm_deg = 180+phsv
let gm_db = -gdm
let cm_pm_deg = 180+phcm
print gbw_mhz pm_deg cm_pm_deg single_pm_deg gm_db
.endc
.end
