bridge phase and magnitude against the drive
* a configuration that lists the bridge alone still needs the drive
.include $ROOT/cir/sirta_drive.spice

vdd VDD 0 {vdd}

* drive input, as from the retime buffer
vdrv src 0 pulse(0 {vdd} 0 0.2n 0.2n 999.8n 2u)
rdrv src DRV 200

X1 VDD 0 DRV DP DN sirta_drive
X2 DP DN YP YN 0 sirta_bridge

* the op-amp's virtual ground at vcm
vcm CM 0 0.5
vyp YP CM 0
vyn YN CM 0

.save v(DRV) i(vyp) i(vyn)
.control
* the bridge's slowest time constant is about 0.3 us, so four periods after 6 us are settled
tran 1n 14u 6u
linearize v(DRV) i(vyp) i(vyn)
let n = length(time)
let last = n - 2
let t = time[0,last]
let w = 2*pi*500k
let c = cos(w*t)
let s = sin(w*t)
let vd = v(DRV)
let ip = i(vyp)
let in = -i(vyn)
let zd = 2*mean(vd[0,last]*c) - j(2*mean(vd[0,last]*s))
let zp = 2*mean(ip[0,last]*c) - j(2*mean(ip[0,last]*s))
let zn = 2*mean(in[0,last]*c) - j(2*mean(in[0,last]*s))
let phi = (ph(zp) - ph(zd))*180/pi
let phn = (ph(zn) - ph(zd))*180/pi
let phi = phi - 360*floor((phi + 180)/360)
let phn = phn - 360*floor((phn + 180)/360)
let iua = mag(zp)*1e6

* ideal modulator balance with square-wave references at -112.5 and -67.5 deg,
* edge samples count half so that the references sit exactly on the clock grid
let tm = t - 2u*floor(t/2u + 1e-9)
let ref0 = ((tm gt 625.5n) and (tm lt 1624.5n)) - ((tm lt 624.5n) or (tm gt 1625.5n))
let ref1 = ((tm gt 375.5n) and (tm lt 1374.5n)) - ((tm lt 374.5n) or (tm gt 1375.5n))
let q0 = mean(ip[0,last]*ref0)
let q1 = mean(ip[0,last]*ref1)
let mu = q1/(q1 - q0)
let margin = 0.9 - mu
echo "phi_deg = $&phi"
echo "i_ua = $&iua"
echo "phi_n_deg = $&phn"
echo "mu_ideal = $&mu"
echo "mu_margin = $&margin"
.endc
.end
