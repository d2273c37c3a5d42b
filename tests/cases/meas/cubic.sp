Behavioural cubic and ideal multiplier in place of the quad, in the form of benches/iip3.sp

* The gates see the source's EMF x, since the behavioural block draws no current, and the IF is
* y = k (a1 x + a3 x^3) cos(wlo t), the cube written as a product because ngspice takes a power of the magnitude. The conversion gain is k a1 / 2, and the input IP3 is where
* x = sqrt(4 a1 / (3 |a3|)), -5.000 dBm of available power from 50 ohm for a3 = -10.5407.
.param flo=2.4g f1=4meg f2=6meg
.param prf=-35 step=5 level=0
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, (prf + level * step) / 10))}
.param k=9.36 a1=1 a3=-10.5407
.param lead=100n window=0.5u tmax=8p
.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam prf={prf}
.csparam step={step}
.csparam lead={lead}
.csparam window={window}

* RF, two tones from 50 ohm through the bench's ideal balun, its centre tap at ground
v1 s1 0 sin(0 {emf} {flo + f1})
v2 s2 s1 sin(0 {emf} {flo + f2})
rsource s2 primary 50
ep rfp 0 primary 0 0.5
en 0 rfn primary 0 0.5
rgp rfp 0 1g
rgn rfn 0 1g

* CUBIC AND MULTIPLIER
vlo lo 0 sin(0 1 {flo} 0 0 90)
bif ifd 0 v = {k} * ({a1} * (v(rfp) - v(rfn)) + {a3} * (v(rfp) - v(rfn)) * (v(rfp) - v(rfn)) * (v(rfp) - v(rfn))) * v(lo)
eifp ifp 0 ifd 0 0.5
eifn ifn 0 ifd 0 -0.5

.tran {tmax} {lead + window} {lead - 1n} {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t0 = lead
let t1 = lead + window
set numdgt=12
let prf_low = prf
let prf_high = prf + step
print flo f1 f2 prf_low prf_high t0 t1 > iip3_setup.txt

run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata iip3_low.txt vif vrf v(ifp) v(ifn)

alterparam level=1
reset
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata iip3_high.txt vif vrf v(ifp) v(ifn)
.endc
.end
