VG decoupling capacitance of the merged extraction at tt, against VG

* From the repository root after `make extracted`:
*   ngspice -b benches/probes/cvg_ac.sp
* The decoupling line of build/extracted/qpmixer_merged.spice, with drain, source and body at
* ground. The wiring that the extraction puts on VG (about 0.20 pF) comes on top.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
xcvg 0 vg 0 0 sky130_fd_pr__nfet_03v3_nvt ad=2.02125 pd=11.9175 as=4.0425 ps=23.835 w=11 l=0.9 m=80 mult=80
vg vg 0 dc 0.107 ac 1

.control
set num_threads=1
foreach bias 0.0 0.107 0.2
  alter vg dc = $bias
  ac lin 1 1meg 1meg
  let c_vg = -imag(i(vg)) / (2 * pi * 1e6)
  echo "vg = $bias"
  print c_vg
end
.endc
.end
