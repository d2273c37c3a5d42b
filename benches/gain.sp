Conversion gain, supply current and IF bandwidth of qpmixer

* benches/run.sh adds the models, the cells, the LO amplitude and the corner's VG and IF starts.
.param lo=0.40 vg_start=0.1 if_start=0.12 ibias=20u
.param flo=2.4g f1=2meg f2=10meg f3=16meg
.param prf=-50
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, prf / 10))}
.param lead=100n window=0.5u tmax=8p
.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam f3={f3}
.csparam lead={lead}
.csparam window={window}
.csparam emf={emf}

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

* RF, three tones from 50 ohm
v1 s1 0 sin(0 {emf} {flo + f1})
v2 s2 s1 sin(0 {emf} {flo + f2})
v3 s3 s2 sin(0 {emf} {flo + f3})
rsource s3 primary 50

* BALUN, ideal 1:1 with its centre tap on VG
* Each half of the secondary is half the primary voltage, and the primary draws the mean of the
* two halves' currents, so the source sees the gates' own load.
ep rfp_w vg primary 0 0.5
en vg rfn_w primary 0 0.5
vsp rfp_w rfp 0
vsn rfn rfn_w 0
fp primary 0 vsp 0.5
fn primary 0 vsn 0.5

* IF LOAD
cifp ifp 0 200f
cifn ifn 0 200f

.tran {tmax} {lead + window} {lead} {tmax}

.control
save v(ifp) v(ifn) v(vg) v(rfp) v(rfn) v(primary) i(vdd)
run
let t0 = lead
let t1 = lead + window
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)

* TONE AMPLITUDES, from coherent integrals over the simulator's own time points
let tone = vif * cos(2 * pi * f1 * time)
meas tran if1_c integ tone from=$&t0 to=$&t1
let tone = vif * sin(2 * pi * f1 * time)
meas tran if1_s integ tone from=$&t0 to=$&t1
let tone = vrf * cos(2 * pi * (flo + f1) * time)
meas tran rf1_c integ tone from=$&t0 to=$&t1
let tone = vrf * sin(2 * pi * (flo + f1) * time)
meas tran rf1_s integ tone from=$&t0 to=$&t1
let tone = vif * cos(2 * pi * f2 * time)
meas tran if2_c integ tone from=$&t0 to=$&t1
let tone = vif * sin(2 * pi * f2 * time)
meas tran if2_s integ tone from=$&t0 to=$&t1
let tone = vrf * cos(2 * pi * (flo + f2) * time)
meas tran rf2_c integ tone from=$&t0 to=$&t1
let tone = vrf * sin(2 * pi * (flo + f2) * time)
meas tran rf2_s integ tone from=$&t0 to=$&t1
let tone = vif * cos(2 * pi * f3 * time)
meas tran if3_c integ tone from=$&t0 to=$&t1
let tone = vif * sin(2 * pi * f3 * time)
meas tran if3_s integ tone from=$&t0 to=$&t1
let tone = vrf * cos(2 * pi * (flo + f3) * time)
meas tran rf3_c integ tone from=$&t0 to=$&t1
let tone = vrf * sin(2 * pi * (flo + f3) * time)
meas tran rf3_s integ tone from=$&t0 to=$&t1

let if1 = 2 / window * sqrt(if1_c^2 + if1_s^2)
let rf1 = 2 / window * sqrt(rf1_c^2 + rf1_s^2)
let if2 = 2 / window * sqrt(if2_c^2 + if2_s^2)
let rf2 = 2 / window * sqrt(rf2_c^2 + rf2_s^2)
let if3 = 2 / window * sqrt(if3_c^2 + if3_s^2)
let rf3 = 2 / window * sqrt(rf3_c^2 + rf3_s^2)
let conv_gain_db = 20 * log10(if1 / rf1)
let conv_gain_10_db = 20 * log10(if2 / rf2)
let conv_gain_16_db = 20 * log10(if3 / rf3)
let gate_over_emf_db = 20 * log10(rf1 / emf)

* BANDWIDTH, the -3 dB point between the tones in log frequency
let edge = conv_gain_db - 3
let if_bw_mhz = f3 / 1e6
if conv_gain_10_db < edge
  let if_bw_mhz = f1 / 1e6 * exp(ln(f2 / f1) * (edge - conv_gain_db) / (conv_gain_10_db - conv_gain_db))
else
  if conv_gain_16_db < edge
    let if_bw_mhz = f2 / 1e6 * exp(ln(f3 / f2) * (edge - conv_gain_10_db) / (conv_gain_16_db - conv_gain_10_db))
  else
    echo "note: the gain at the highest tone is within 3 dB of the lowest, so if_bw_mhz is that tone's frequency"
  end
end

* SUPPLY, COMMON MODE AND VG, with the size of their drift from the first to the last 50 ns of the window
let cm = (v(ifp) + v(ifn)) / 2
let supply = -i(vdd)
let t0_late = t1 - 50n
let t1_early = t0 + 50n
meas tran idd avg supply from=$&t0 to=$&t1
meas tran if_cm_v avg cm from=$&t0 to=$&t1
meas tran vg_v avg v(vg) from=$&t0 to=$&t1
meas tran cm_early avg cm from=$&t0 to=$&t1_early
meas tran cm_late avg cm from=$&t0_late to=$&t1
meas tran vg_early avg v(vg) from=$&t0 to=$&t1_early
meas tran vg_late avg v(vg) from=$&t0_late to=$&t1
let idd_ua = idd * 1e6
let if_cm_drift_mv = abs(cm_late - cm_early) * 1e3
let vg_drift_mv = abs(vg_late - vg_early) * 1e3

print conv_gain_db conv_gain_10_db conv_gain_16_db gate_over_emf_db if_bw_mhz
print idd_ua if_cm_v if_cm_drift_mv vg_v vg_drift_mv
.endc
.end
