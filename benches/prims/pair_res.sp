Extracted rx_pair_res at tt 27 C, DC resistance of each side

* From the repository root after `signoff extract signoff/qpmixer.toml rx_pair_res`:
*   ngspice -b benches/prims/pair_res.sp
* 0.1 V keeps the body's voltage coefficient under 0.1%.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rx_pair_res.spice
.temp 27

xpair pa na pb nb b rx_pair_res
vpa pa 0 0.1
vna na 0 0
vpb pb 0 0.1
vnb nb 0 0
vbody b 0 0

.control
set num_threads=1
op
let r_a = 0.1 / i(vna)
let r_b = 0.1 / i(vnb)
echo "r_a = $&r_a"
echo "r_b = $&r_b"
.endc
.end
