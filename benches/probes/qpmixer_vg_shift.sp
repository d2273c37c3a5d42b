Bare quad at tt 27 C, mean current and conversion gain against a common VG shift

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* VG from the 110 uA search in qpmixer_lo_amplitude.sp
.param vg=0.1648 shift=0 alo=0.40 arf=2m

* SUPPLIES AND BIAS
vdd vdd 0 0.40
vlop lop 0 sin(0 {alo} 2.4g)
vlon lon 0 sin(0 {-alo} 2.4g)

* RF TONE
* A -50 dBm tone from 50 ohm has a 2 mV peak EMF, which an ideal balun places across the gates.
vrfp rfp 0 sin({vg + shift} {arf / 2} 2.402g)
vrfn rfn 0 sin({vg + shift} {-arf / 2} 2.402g)

* QUAD
xm1 ifp rfp lop 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=16 ad=14.5 as=16.3 pd=104.6 ps=117.7
xm2 ifn rfn lop 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=16 ad=14.5 as=16.3 pd=104.6 ps=117.7
xm3 ifn rfp lon 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=16 ad=14.5 as=16.3 pd=104.6 ps=117.7
xm4 ifp rfn lon 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=16 ad=14.5 as=16.3 pd=104.6 ps=117.7

* LOADS
rlp vdd ifp 2k
rln vdd ifn 2k
clp ifp 0 200f
cln ifn 0 200f

.control
set num_threads=1
set rndseed=1
option method=gear noinit

* One microsecond after 12 ns of settling holds 2 IF, 2400 LO and 2402 RF cycles.
let t_start = 12n
let t_stop = 1.012u
let f_if = 2meg
let idd_ua = vector(2)
let v_rl_v = vector(2)
let gain_db = vector(2)
let shift_v = vector(2)
let shift_v[1] = -0.012

let run = 0
while run < 2
  let shift_try = shift_v[run]
  alterparam shift = $&shift_try
  reset
  tran 4p 1.012u 0 4p
  let cm = (v(ifp) + v(ifn)) / 2
  let diff = v(ifp) - v(ifn)
  let diff_cos = diff * cos(2 * pi * f_if * time)
  let diff_sin = diff * sin(2 * pi * f_if * time)
  meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
  meas tran cm_mean avg cm from=$&t_start to=$&t_stop
  meas tran cos_integral integ diff_cos from=$&t_start to=$&t_stop
  meas tran sin_integral integ diff_sin from=$&t_start to=$&t_stop
  let amplitude = 2 / (t_stop - t_start) * sqrt(cos_integral^2 + sin_integral^2)
  let idd_ua[run] = -idd_mean * 1e6
  let v_rl_v[run] = 0.40 - cm_mean
  let gain_db[run] = 20 * log10(amplitude / 2m)
  destroy all
  let run = run + 1
end

* RESULTS
setplot const
let idd_ua_nominal = idd_ua[0]
let idd_ua_shifted = idd_ua[1]
let v_rl_v_nominal = v_rl_v[0]
let v_rl_v_shifted = v_rl_v[1]
let conv_gain_db_nominal = gain_db[0]
let conv_gain_db_shifted = gain_db[1]
let idd_change = idd_ua[1] / idd_ua[0] - 1
let v_rl_change = v_rl_v[1] / v_rl_v[0] - 1
let gain_change_db = gain_db[1] - gain_db[0]
let dlnidd_dvg_per_v = ln(idd_ua[0] / idd_ua[1]) / 0.012
let vg_v = 0.1648
let vg_shift_mv = shift_v[1] * 1e3
print vg_v vg_shift_mv
print idd_ua_nominal idd_ua_shifted idd_change dlnidd_dvg_per_v
print v_rl_v_nominal v_rl_v_shifted v_rl_change
print conv_gain_db_nominal conv_gain_db_shifted gain_change_db
.endc

.end
