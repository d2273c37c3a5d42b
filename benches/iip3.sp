Two-tone IIP3 of qpmixer, at two input levels 5 dB apart

* benches/run.sh adds the models, the cells, the LO amplitude and the corner's VG and IF starts.
* Two RF tones at IF 4 and 6 MHz, so the third-order products fall at 2 and 8 MHz. Every tone,
* every product and the LO are a whole number of cycles of the 0.5 us window. The deck writes the
* differential IF and RF of each run, and rxmeas computes the bins and IIP3 from them.
.param lo=0.40 vg_start=0.1 if_start=0.12 ibias=20u
.param flo=2.4g f1=4meg f2=6meg
.param prf=-35 step=5 level=0
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, (prf + level * step) / 10))}
.param lead=100n window=0.5u tmax=4p

* ngspice's default reltol of 1e-3 leaves Newton error of the size of the IM3 bins, 60 to 70 dB
* under the tones: at ff_hot it read IM3 4.7 dB high at -35 dBm, and the two levels' IIP3 then
* differed by 3.4 dB. At 1e-5 the figures move by less than 0.2 dB to 1e-6 or a 4 ps step.
* On the merged extraction an 8 ps step left a discretization product at 24 MHz 8.5 dB under the
* ss_cold lower IM3 bin, which rxmeas refuses. At 4 ps it falls by 9 dB and the IIP3 moves 0.1 dB.
.option reltol=1e-5
.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam prf={prf}
.csparam step={step}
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

* RF, two tones from 50 ohm, each of available power prf (dBm) in the first run
v1 s1 0 sin(0 {emf} {flo + f1})
v2 s2 s1 sin(0 {emf} {flo + f2})
rsource s2 primary 50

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
save v(ifp) v(ifn) v(vg) v(rfp) v(rfn)
let t0 = lead
let t1 = lead + window
let t0_late = t1 - 50n
let t1_early = t0 + 50n
* the window and tones that rxmeas reads, at twelve digits
set numdgt=12
let prf_low = prf
let prf_high = prf + step
print flo f1 f2 prf_low prf_high t0 t1 > iip3_setup.txt
set numdgt=10

* FIRST RUN, prf a tone
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm = (v(ifp) + v(ifn)) / 2
wrdata iip3_low.txt vif vrf v(ifp) v(ifn)
meas tran if_cm_v_low avg cm from=$&t0 to=$&t1
meas tran vg_v_low avg v(vg) from=$&t0 to=$&t1
meas tran vg_early_low avg v(vg) from=$&t0 to=$&t1_early
meas tran vg_late_low avg v(vg) from=$&t0_late to=$&t1
let vg_drift_mv_low = abs(vg_late_low - vg_early_low) * 1e3
print if_cm_v_low vg_v_low vg_drift_mv_low

* SECOND RUN, step dB higher
alterparam level=1
reset
run
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let cm = (v(ifp) + v(ifn)) / 2
wrdata iip3_high.txt vif vrf v(ifp) v(ifn)
meas tran if_cm_v_high avg cm from=$&t0 to=$&t1
meas tran vg_v_high avg v(vg) from=$&t0 to=$&t1
meas tran vg_early_high avg v(vg) from=$&t0 to=$&t1_early
meas tran vg_late_high avg v(vg) from=$&t0_late to=$&t1
let vg_drift_mv_high = abs(vg_late_high - vg_early_high) * 1e3
print if_cm_v_high vg_v_high vg_drift_mv_high
.endc
.end
