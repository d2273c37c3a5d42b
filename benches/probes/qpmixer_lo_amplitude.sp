Bare quad at tt 27 C, mean current and IF common mode against LO amplitude

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vg=0.2 alo=0.40

* SUPPLIES AND BIAS
vdd vdd 0 0.40
vrfp rfp 0 {vg}
vrfn rfn 0 {vg}
vlop lop 0 sin(0 {alo} 2.4g)
vlon lon 0 sin(0 {-alo} 2.4g)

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

* Each run settles for 12 ns and averages over the next 96 LO cycles (40 ns).
let t_start = 12n
let t_stop = 52n
let target = 110u
let idd_ua_lo040 = 0
let idd_ua_lo045 = 0
let if_cm_v_lo040 = 0
let if_cm_v_lo045 = 0

* VG SEARCH AT 0.40 V
let vg_low = 0.0
let vg_high = 0.4
let step = 0
while step < 12
  let vg_try = (vg_low + vg_high) / 2
  alterparam vg = $&vg_try
  reset
  tran 2p 52n 0 2p
  meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
  if -idd_mean / 2 > target
    let vg_high = vg_try
  else
    let vg_low = vg_try
  end
  destroy all
  let step = step + 1
end
let vg_set = (vg_low + vg_high) / 2

* LO AMPLITUDE 0.40 V
alterparam vg = $&vg_set
alterparam alo = 0.40
reset
tran 2p 52n 0 2p
let cm = (v(ifp) + v(ifn)) / 2
meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
meas tran cm_mean avg cm from=$&t_start to=$&t_stop
let idd_ua_lo040[0] = -idd_mean * 1e6
let if_cm_v_lo040[0] = cm_mean
destroy all

* LO AMPLITUDE 0.45 V
alterparam alo = 0.45
reset
tran 2p 52n 0 2p
let cm = (v(ifp) + v(ifn)) / 2
meas tran idd_mean avg i(vdd) from=$&t_start to=$&t_stop
meas tran cm_mean avg cm from=$&t_start to=$&t_stop
let idd_ua_lo045[0] = -idd_mean * 1e6
let if_cm_v_lo045[0] = cm_mean
destroy all

* RESULTS
setplot const
let vg_v = vg_set
let v_rl_v_lo040 = 0.40 - if_cm_v_lo040
let v_rl_v_lo045 = 0.40 - if_cm_v_lo045
let idd_change = idd_ua_lo045 / idd_ua_lo040 - 1
let dlnidd_dalo_per_v = ln(idd_ua_lo045 / idd_ua_lo040) / 0.05
print vg_v
print idd_ua_lo040 idd_ua_lo045
print if_cm_v_lo040 if_cm_v_lo045
print v_rl_v_lo040 v_rl_v_lo045
print idd_change dlnidd_dalo_per_v
.endc

.end
