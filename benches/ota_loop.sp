ota_loop: second integrator in its integrating phase, real followers, comparator and bias

* int2 is built here from its leaf cells, as in the sirta_int2 schematic with P2 high,
* P1 and RST low, so that the differential loop can be broken at the ota input and the
* common-mode loop at CMC

VDD vdd 0 {vdd}
VSS vss 0 0
XB vdd vss vcm iopa isf iota icmp sirta_bias
VOPA vdd iopa 0
VCMP vdd icmp 0

* followers from a bias-held 0.5 v source
ROP vcm op 1k
RON vcm on 1k
XSF vdd vss op on bp bn isf sirta_sfbuf

* phases held: P2 high, P1, RST and the comparator clock low
VP2 p2 0 {vdd}
VP2B p2b 0 0
VP1 p1 0 0
VP1B p1b 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VCK ck 0 0

* sampling switches, open
XNS1 bp p1 lsp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS1 bp p1b lsp vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 bn p1 lsn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS2 bn p1b lsn vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 rsp p1 vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS3 rsp p1b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNS4 rsn p1 vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS4 rsn p1b vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* transfer switches, closed
XNT1 lsp p2 lsn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT1 lsp p2b lsn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNT2 rsp p2 sumn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT2 rsp p2b sumn vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNT3 rsn p2 sump vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT3 rsn p2b sump vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset switches, open
XNR1 sumn rst lp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR1 sumn rstb lp vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNR2 sump rst ln vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPR2 sump rstb ln vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* sampling, integrating and feedforward capacitors
XCSP rsp lsp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCSN rsn lsn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCIP1 sumn lp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCIP2 sumn lp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCIN1 sump ln sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCIN2 sump ln sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCFP1 sumn bn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCFP2 sumn bn sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCFN1 sump bp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2
XCFN2 sump bp sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2

* estimated wire loads, as in the sirta_int2 schematic
XWSP sump vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
XWSN sumn vss sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4
XWLP lp vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4
XWLN ln vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4
XWBP bp vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4
XWBN bn vss sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

* differential break at the ota input: ammeter on the summing side, then a series
* source; a shunt current into the junction gives the second injection (middlebrook)
VAYP sump jp 0
VAYN sumn jn 0
VZP xp jp dc 0 ac 0.5
VZN xn jn dc 0 ac -0.5
IZP 0 jp dc 0 ac 0
IZN 0 jn dc 0 ac 0
VDDO vddo 0 {vdd}
XOTA vddo vss xp xn lp ln cmc vcm iota sirta_ota

* comparator load in its reset phase
XC vdd vss lp ln ck q qb sirta_comp

* dc paths for the operating point only, open above a few hz: across the integrating
* capacitors (charge-defined in the circuit) and for the floating sampling plates
LHP sumn lp 1e6
LHN sump ln 1e6
LHS lsp bp 1e6

* common-mode loop at cmc: impedance with the loop live and with the outputs held (blackman)
ICMC 0 cmc dc 0 ac 0
CHP lp 0 1e-21
CHN ln 0 1e-21

.control
op
let out_cm = (v(lp)+v(ln))/2
let in_cm = (v(sump)+v(sumn))/2
let b_cm = (v(bp)+v(bn))/2
let i_ota_ua = -i(vddo)*1e6
print out_cm in_cm b_cm v(vcm) v(cmc) i_ota_ua

* voltage injection
ac dec 40 10k 2g
let tv = -(v(jp)-v(jn))/(v(xp)-v(xn))

* current injection
alter @vzp[acmag]=0
alter @vzn[acmag]=0
alter @izp[acmag]=0.5
alter @izn[acmag]=-0.5
ac dec 40 10k 2g
let ti = (i(vayp)-i(vayn))/(i(vzp)-i(vzn))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_ph = 180/pi*cph(t)
meas ac fdm when t_db=0
meas ac phdm find t_ph at=fdm
meas ac t_low find t_db at=10k
let ugf_mhz = fdm/1e6
let pm_deg = 180+phdm
print ugf_mhz pm_deg t_low

* common-mode loop
alter @izp[acmag]=0
alter @izn[acmag]=0
alter @icmc[acmag]=1
ac dec 40 10k 2g
let zlive = v(cmc)
alter @chp[capacitance]=1
alter @chn[capacitance]=1
ac dec 40 10k 2g
let zheld = v(cmc)
let tcm = zheld/ac3.zlive - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fcm when tcm_db=0
meas ac phcm find tcm_ph at=fcm
meas ac tcm_low find tcm_db at=10k
let cm_ugf_mhz = fcm/1e6
let cm_pm_deg = 180+phcm
print cm_ugf_mhz cm_pm_deg tcm_low
.endc
.end
