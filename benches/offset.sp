IF offset and conversion gain of qpmixer, one mismatch sample a run

* benches/run.sh adds the models, the cells, the LO amplitude and the corner's VG and IF starts.
* The 0.1 us window is one cycle of the 10 MHz tone and 240 of the LO, so the tone adds nothing to
* the DC bin of the differential IF, which is the offset, and its own bin gives the sample's gain.
* rxmeas reads both bins from the waveform that the deck writes.
.param lo=0.40 vg_start=0.1 if_start=0.12 ibias=20u
.param flo=2.4g fif=10meg
.param prf=-60
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, prf / 10))}
.param lead=100n window=0.1u tmax=8p
.csparam flo={flo}
.csparam fif={fif}
.csparam lead={lead}
.csparam window={window}

xdut rfp rfn vg lop lon ifp ifn vdd 0 qpmixer

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vg {ibias}
.ic v(vg)={vg_start} v(ifp)={if_start} v(ifn)={if_start}

* LO, 10 ohm a side
vlop lop_src 0 sin(0 {lo} {flo})
vlon lon_src 0 sin(0 {-lo} {flo})
rlop lop_src lop 10
rlon lon_src lon 10

* RF, one tone from 50 ohm
v1 s1 0 sin(0 {emf} {flo + fif})
rsource s1 primary 50

* BALUN, ideal 1:1 with its centre tap on VG, as in the gain bench
ep rfp_w vg primary 0 0.5
en vg rfn_w primary 0 0.5
vsp rfp_w rfp 0
vsn rfn rfn_w 0
fp primary 0 vsp 0.5
fn primary 0 vsn 0.5

* IF LOAD
cifp ifp 0 200f
cifn ifn 0 200f

* The run keeps its points from 1 ns before the window, so that rxmeas finds the window's start
* between two of the simulator's own points.
.tran {tmax} {lead + window} {lead - 1n} {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(vg) v(rfp) v(rfn) i(vdd)
let t0 = lead
let t1 = lead + window
let t_half = t0 + window / 2
set numdgt=12
print flo fif t0 t1 > offset_setup.txt
set numdgt=10

run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata offset.txt vif vrf

* SUPPLY, COMMON MODE AND VG, with the size of their drift from the first to the second half of the window
let cm = (v(ifp) + v(ifn)) / 2
let supply = -i(vdd)
meas tran idd avg supply from=$&t0 to=$&t1
meas tran if_cm_v avg cm from=$&t0 to=$&t1
meas tran vg_v avg v(vg) from=$&t0 to=$&t1
meas tran cm_early avg cm from=$&t0 to=$&t_half
meas tran cm_late avg cm from=$&t_half to=$&t1
meas tran vg_early avg v(vg) from=$&t0 to=$&t_half
meas tran vg_late avg v(vg) from=$&t_half to=$&t1
let idd_ua = idd * 1e6
let if_cm_drift_mv = abs(cm_late - cm_early) * 1e3
let vg_drift_mv = abs(vg_late - vg_early) * 1e3
print idd_ua if_cm_v if_cm_drift_mv vg_v vg_drift_mv
.endc
.end
