Extracted rx_pair_res at tt, side A against temperature

* From the repository root after `signoff extract signoff/qpmixer.toml rx_pair_res`:
*   ngspice -b benches/probes/xhigh_po_temperature.sp
* r_model_* applies the body's tc1 and tc2 from the kit's resbody card by hand, for comparison.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/rx_pair_res.spice

xpair pa na pb nb b rx_pair_res
vpa pa 0 0.1
vna na 0 0
vpb pb 0 0.1
vnb nb 0 0
vbody b 0 0

.control
set num_threads=1
let temps = vector(5)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 27
let temps[3] = 85
let temps[4] = 100
let k = 0
while k < 5
  let t = temps[k]
  set temp = $&t
  option temp = $&t
  op
  let r = 0.1 / i(vna)
  let dt = t - 25
  let r_model = r * (1 + (-2.47e-3) * dt + 2.7e-6 * dt * dt)
  echo "temp = $&t r_a = $&r r_model = $&r_model"
  let k = k + 1
end
.endc
.end
