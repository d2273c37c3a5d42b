Flat against merged extraction of qpmixer, a 30 ns transient at tt with the LO running

* tests/test_merge_tran.sh adds the models, the netlist, the LO amplitude and the tt VG and IF starts.
.param lo=0.40 vg_start=0.1 if_start=0.12 ibias=20u
.param flo=2.4g fif=2meg
.param prf=-30
.param emf={sqrt(8 * 50 * 1e-3 * pwr(10, prf / 10))}
.param stop=30n tmax=8p

* At reltol 1e-4 the 8 ps cap sets most steps. The schematic against its own copy unfolded to
* m=1 agreed exactly there, and differed by 0.37 and 0.11 mV of IF at 1e-5 and 1e-6, where the
* step control picks different points for the two.
.option reltol=1e-4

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

.tran {tmax} {stop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(vg)
run
let if_diff = v(ifp) - v(ifn)
wrdata merge_tran.txt if_diff v(vg)
.endc
.end
