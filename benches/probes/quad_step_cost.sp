Extracted rx_quad_tub at tt 27 C, CPU cost of one transient step with a 2.4 GHz LO

* Run from the repository root after `signoff extract signoff/qpmixer.toml rx_quad_tub`:
*   ngspice -b benches/probes/quad_step_cost.sp
* For the schematic, point the .include and the netlist echo at views/rx_quad_tub.spice.
* ngspice keeps its timers in rusage, which prints but cannot be read into a vector,
* so steps per second is accepted timepoints over transient analysis time:
*   awk -F' = ' '/^run =/{r=$2} /^Accepted timepoints/{n=$2}
*     /^Transient analysis time/{printf "steps_per_s_%s = %.0f\n", r, n/$2}' LOG

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rx_quad_tub.spice
.temp 27

* VG from the 110 uA a load search of qpmixer_lo_amplitude.sp, rounded
.param vsup=0.40 vg=0.165 alo=0.40 arf=2m

* SUPPLIES AND LO
vdd vdd 0 {vsup}
vlop lop 0 sin(0 {alo} 2.4g)
vlon lon 0 sin(0 {-alo} 2.4g)

* RF TONE
* 2 mV peak differential at 2.402 GHz riding on VG, 1 mV on each gate.
vrfp rfp 0 sin({vg} {arf / 2} 2.402g)
vrfn rfn 0 sin({vg} {-arf / 2} 2.402g)

* QUAD IN ITS TUB, body B and SUB at 0 V, deep n-well NW at VDD
xquad rfp rfn lop lon ifp ifn 0 vdd 0 rx_quad_tub

* LOADS
rlp vdd ifp 2k
rln vdd ifn 2k
clp ifp 0 200f
cln ifn 0 200f

.control
set num_threads=1
set rndseed=1
option method=gear noinit

* 12 ns of settling, then a 1 us window of 2 IF, 2400 LO and 2402 RF cycles.
* Each run is timed from t = 0, so it covers 1.012 us of simulated time.
let t_start = 12n
let t_stop = 1.012u
let f_if = 2meg
let arf = 2m
let amp_4ps = 0

echo "netlist = build/extracted/rx_quad_tub.spice"

* MAXIMUM STEP 4 PS (LO PERIOD / 104)
echo "run = 4ps"
tran 4p 1.012u 0 4p
rusage accept rejected totiter trantime time
let npts = length(time)
let diff = v(ifp) - v(ifn)
let cm = (v(ifp) + v(ifn)) / 2
let diff_cos = diff * cos(2 * pi * f_if * time)
let diff_sin = diff * sin(2 * pi * f_if * time)
meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
meas tran cm_mean avg cm from=$&t_start to=$&t_stop
meas tran cos_integral integ diff_cos from=$&t_start to=$&t_stop
meas tran sin_integral integ diff_sin from=$&t_start to=$&t_stop
let amp = 2 / (t_stop - t_start) * sqrt(cos_integral^2 + sin_integral^2)
let npts_4ps = npts
let idd_ua_4ps = -idd_mean * 1e6
let if_cm_v_4ps = cm_mean
let if_amp_mv_4ps = amp * 1e3
let conv_gain_db_4ps = 20 * log10(amp / arf)
echo "npts_4ps = $&npts_4ps"
echo "idd_ua_4ps = $&idd_ua_4ps"
echo "if_cm_v_4ps = $&if_cm_v_4ps"
echo "if_amp_mv_4ps = $&if_amp_mv_4ps"
echo "conv_gain_db_4ps = $&conv_gain_db_4ps"
let amp_4ps[0] = amp
destroy all
reset

* MAXIMUM STEP 8 PS (LO PERIOD / 52)
echo "run = 8ps"
tran 8p 1.012u 0 8p
rusage accept rejected totiter trantime time
let npts = length(time)
let diff = v(ifp) - v(ifn)
let cm = (v(ifp) + v(ifn)) / 2
let diff_cos = diff * cos(2 * pi * f_if * time)
let diff_sin = diff * sin(2 * pi * f_if * time)
meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
meas tran cm_mean avg cm from=$&t_start to=$&t_stop
meas tran cos_integral integ diff_cos from=$&t_start to=$&t_stop
meas tran sin_integral integ diff_sin from=$&t_start to=$&t_stop
let amp = 2 / (t_stop - t_start) * sqrt(cos_integral^2 + sin_integral^2)
let npts_8ps = npts
let idd_ua_8ps = -idd_mean * 1e6
let if_cm_v_8ps = cm_mean
let if_amp_mv_8ps = amp * 1e3
let conv_gain_db_8ps = 20 * log10(amp / arf)
let if_amp_change_db = 20 * log10(amp / amp_4ps)
echo "npts_8ps = $&npts_8ps"
echo "idd_ua_8ps = $&idd_ua_8ps"
echo "if_cm_v_8ps = $&if_cm_v_8ps"
echo "if_amp_mv_8ps = $&if_amp_mv_8ps"
echo "conv_gain_db_8ps = $&conv_gain_db_8ps"
echo "if_amp_change_db_8ps_vs_4ps = $&if_amp_change_db"
.endc

.end
