A resistor that prints the parameters that benches/run.sh sets
.param lo=0.40 vg_start=0 ibias=0
.csparam vg_start={vg_start}
.csparam ibias={ibias}
v1 a 0 1
r1 a 0 1k
.control
op
let vg_start_v = vg_start
let ibias_ua = ibias * 1e6
print vg_start_v ibias_ua
.endc
.end
