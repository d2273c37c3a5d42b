Extracted rx_pair_cap at tt 27 C, small-signal capacitance of each side

* From the repository root after `signoff extract signoff/qpmixer.toml rx_pair_cap`:
*   ngspice -b benches/prims/pair_cap.sp
* Both plates sit 1.0 V above the body, in strong inversion, where the gate capacitance is
* the oxide's. c_a_vg is side A at 0.2 V, near the replica's gate voltage, for the record.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rx_pair_cap.spice
.temp 27

.param bias=1.0
xpair pa pb b rx_pair_cap
vpa pa 0 dc {bias} ac 1
vpb pb 0 dc {bias} ac 0
vbody b 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_a = -imag(i(vpa)) / (2 * pi * 1e6)
echo "c_a = $&c_a"
alter vpa ac = 0
alter vpb ac = 1
ac lin 1 1meg 1meg
let c_b = -imag(i(vpb)) / (2 * pi * 1e6)
echo "c_b = $&c_b"
alter vpa dc = 0.2
alter vpa ac = 1
alter vpb ac = 0
ac lin 1 1meg 1meg
let c_a_vg = -imag(i(vpa)) / (2 * pi * 1e6)
echo "c_a_vg = $&c_a_vg"
.endc
.end
