Ideal multiplier in place of the quad, in the form of benches/offset.sp

* The gates see the source's EMF, and the IF is k x cos(wlo t) plus a fixed offset, so the
* conversion gain is k / 2 (13.405 dB for k = 9.36) and the DC bin reads the offset.
.param flo=2.4g fif=10meg
.param prf=-60
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, prf / 10))}
.param k=9.36 offset=5m
.param lead=100n window=0.1u tmax=8p
.csparam flo={flo}
.csparam fif={fif}
.csparam lead={lead}
.csparam window={window}

* RF, one tone from 50 ohm through the bench's ideal balun, its centre tap at ground
v1 s1 0 sin(0 {emf} {flo + fif})
rsource s1 primary 50
ep rfp 0 primary 0 0.5
en 0 rfn primary 0 0.5
rgp rfp 0 1g
rgn rfn 0 1g

* MULTIPLIER
vlo lo 0 sin(0 1 {flo} 0 0 90)
bif ifd 0 v = {k} * (v(rfp) - v(rfn)) * v(lo) + {offset}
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
print flo fif t0 t1 > offset_setup.txt

run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata offset.txt vif vrf
.endc
.end
