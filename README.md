# lowvolt-rxcells

SKY130 layout primitives in Rust for 2.4 GHz receivers that run from a 0.3 to 0.4 V harvester rail, and the quasi-passive mixer drawn from them. Each primitive (switch quad, guard ring, deep n-well tub, current mirror, and common-centroid pair of transistors, xhigh_po resistors or native MOS capacitors) is one description that writes its SPICE subcircuit, its GDS cell and its LEF macro. doc/primitives.md describes them and their test cells. The views are written with gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2 from crates.io, pinned in Cargo.lock. lef21 3.0.0-pre.2 writes a semicolon after the MACRO name, which the LEF grammar does not allow, so our LEF writer writes that line again without it; the tests read every LEF back through lef21's own reader, and `make test` loads every committed LEF in OpenROAD after the kit's technology LEF.

Each device line of a SPICE view carries mult equal to m. The kit's mismatch terms scale with 1/sqrt(l w mult) and never see m, so a line with m alone would give every finger of a device the threshold spread of one finger. `rxbuild check-mult` simulates 100 copies of the quad's device line as written and 100 single fingers of it under the kit's tt_mm section, and `make test` holds the ratio of the two spreads to 1/sqrt(m) within 30%.

The sizing code (doc/sizing.md) fits the inversion-coefficient relations of the thesis and the body-effect threshold shift for each flavour in `rxcells::sizing`, and sizes the block in `qpmixer::sizing` by running the kit's devices in ngspice 45 over one LO period at every corner. `rxbuild size` prints the block's figures, `rxbuild fit` writes the fitted table under tests/cases/sizing/, and `make test` holds both to fresh ngspice runs.

The block `qpmixer` is described in crates/qpmixer from four framed primitives: the switch quad and the LO-driven replica pair, each in a deep n-well tub, the xhigh_po load pair and the native MOS-capacitor pair on VG. crates/qpmixer/src/layout.rs stacks them on one vertical axis, the decoupling pair at the bottom and the loads at the top, and wires them on met1 to met3 (doc/layout.md). Its views are committed as views/qpmixer.spice and views/qpmixer.lef, and the block measures 12,968 um2 against the 15,000 um2 design target.

signoff judges the block on Magic's extraction with the parallel fingers of each device merged. `make extracted` has `signoff extract` write Magic's flat netlist (build/extracted/qpmixer.spice), with the configuration's `merged` variable cleared, because with a cell's `extracted` set signoff copies that file in place of Magic's. `rxbuild merge` then writes build/extracted/qpmixer_merged.spice, which the block's `extracted` names. The merge refuses a flat file that already holds merged lines.

| signal | direction | description |
|---|---|---|
| RFP, RFN | in | RF gates of the quad, 2.4 GHz, biased at VG through the balun's centre tap |
| VG | in | gate bias: IBIAS (20 uA) is sourced into it, and the replica pair sets its voltage |
| LOP, LON | in | quad sources, a sine of 0.35 to 0.45 V a side about VSS at 2.400 GHz, behind 10 ohm a side |
| IFP, IFN | out | differential IF |
| VDD | supply | 0.40 V |
| VSS | supply | ground and substrate |

A square LO of the same amplitude lowers the gain and fails the 8 dB row at ff_hot.

benches/gain.sp measures the conversion gain at 2 MHz IF, the supply current, the IF bandwidth from tones at 2, 10 and 16 MHz, the IF common mode and VG with their drift. signoff runs it through benches/run.sh, which starts VG and the IF nodes from the sizing code's values in benches/vg_start.tsv for the corner and LO amplitude. run.sh writes the run folder's .spiceinit from the lines of signoff's own start-up file (the kit's HSPICE behaviour among them) and one more line for a single ngspice thread, so that a run outside signoff is single-threaded as well. ngspice 45 starts two OpenMP threads otherwise. The locked if_bandwidth row reads the bandwidth that the gain bench prints. `rxbuild bench CORNER LO` runs the bench outside signoff.

benches/iip3.sp drives two tones at 4 and 6 MHz IF, -35 dBm each and then 5 dB higher, and writes the differential IF and RF of both runs. benches/offset.sp runs one mismatch sample with a -60 dBm tone at 10 MHz IF over a 0.1 us window, one cycle of the tone and 240 of the LO, and writes the same two signals. Both decks run through run.sh like the gain bench, and their commands then call `rxmeas` (crates/rxmeas), which takes the coherent DFT bins on the simulator's own time points.

| figure | bench | what rxmeas takes |
|---|---|---|
| iip3_dbm | iip3 | P_in + (P_1 - P_3)/2 of the worse side and the worse level, given only when the two levels agree within 1 dB |
| if_peak_mv_high | iip3 | the greatest swing of IFP or IFN about its mean in the louder run |
| if_offset_mv | offset | the DC bin of the differential IF |
| conv_gain_db | offset | the 10 MHz bin of the differential IF over the RF tone's bin at the gates |

rxmeas refuses a window that is not a whole number of cycles of every tone, a missing, truncated or garbled waveform, and an IM3 bin less than 10 dB above the simulator's noise floor. The floor is the greatest bin up to 50 MHz that holds neither a tone nor a third-order product. The iip3 deck runs at reltol 1e-5, because ngspice's default leaves Newton error of the size of the IM3 bins. `tests/test_rxmeas.sh` holds rxmeas to a behavioural cubic behind an ideal multiplier (IIP3 within 0.5 dB of the hand value) and to an ideal multiplier with a fixed offset (gain within 0.1 dB). After a sign-off run, `make check-offset` compares the 3-sigma offset of the samples with the sizing's budget formula (within 20%), the gain spread with the replica budget (0.5 dB at 3 sigma), and a nominal offset run's gain with the gain bench's 10 MHz tone (within 0.3 dB), and holds each miss to its row of signoff/pending (see The list of what is not met).

Magic writes one transistor line a finger, and ngspice's run time grows with the number of instances. `rxbuild merge` reads Magic's flat netlist (build/extracted/qpmixer.spice) and writes build/extracted/qpmixer_merged.spice with the parallel fingers of each device on one line. Fingers are merged when their model, w, l, gate and body agree and their drain and source nets agree in either order. The merged line carries m and mult equal to the finger count and the means of ad, as, pd and ps. A finger written with drain and source the other way round has its drain and source figures exchanged first, so the junction area and perimeter of every net are kept. Resistors, wiring capacitors and comments are copied as Magic wrote them. `rxbuild merge --check` holds the merged file to the flat one: the finger count of every device, the resistor and port lines, and the wiring capacitance, junction area and junction perimeter of every net, each within 1e-9 relative. `tests/test_merge.sh` runs both on the cases in tests/cases/merge, and expects the check to name the net when a merged line is reversed without its junctions or a wiring capacitor is dropped.

benches/merge_tran.sp compares the merged netlist with Magic's flat one in simulation. `tests/test_merge_tran.sh` runs it on two netlists, by default the flat extraction (build/extracted/qpmixer.spice) and the merged one (build/extracted/qpmixer_merged.spice), each in its own folder under build/merge_tran with one ngspice thread. A run is 30 ns at tt with the LO running and a -30 dBm tone at 2.402 GHz, started from the tt VG and IF values of benches/vg_start.tsv, at reltol 1e-4. The differential IF and VG of the two runs are interpolated onto a 10 ps grid over the whole 30 ns, and they must agree within 0.1 mV. On the block they differ by 0.5596 mV of IF and 0.6741 mV of VG (`tests/test_merge_tran.sh` on the extraction with the LO feed redrawn in issue 17; 0.53 and 0.64 mV before it), because Magic writes each LO net's junction on one dummy finger, behind that finger's own body resistors, where the merged line shares it between two (design review, findings from the block layout, row 9). On such a disagreement the script prints a miss line for each signal and exits 3, and `make test` runs it through `rxbuild listed merge_tran`, which holds the lines to their rows of signoff/pending. A run or waveform that cannot be read exits 1.

Three checks of our own judge the drawn block where signoff does not reach. Each prints every figure with its bound, fails when an input cannot be read, and holds each figure past its bound to its row of signoff/pending.

- `make check-rings` runs checks/guard_rings.py (KLayout Python) on every built GDS. Every switch quad and current mirror, the rx_quad_* and rx_mirror_* cells that hold the transistors, must lie inside its own closed ring of the right tap kind: p+ in the same p region for nFETs, n+ in the same n-well for pFETs. The ring's hole holds no other group, and every side is contacted by licons of licon.1 size with the tap's licon.7 enclosure under li, and mcons under met1 with m1.4 enclosure. No stretch of a side goes without a licon for more than licon.1 plus twice licon.2 (0.51 um) or without an mcon for more than 0.55 um, a row at the minimum pitch with one cut left out. Its cases are in tests/cases/rings, and the fault no_guard_ring clears the quad's body ring in the block's GDS, which the rule must refuse.
- `make check-geometry` runs checks/geometry.py on the block's GDS and merged extraction. It traces LOP, LON, RFP and RFN from their pins with KLayout and solves a resistor network of each net's drawn shapes on a grid of 0.5 um cells, with the sheet and per-cut resistances of the kit's Magic tech file. The LO figure is the series resistance from the pin to every source contact of the quad and the replica, with each source strip's current in proportion to the gate width beside it, and it must stay at or under 1 ohm a side. The RF figure is the resistance from the pin to the gate area of every finger, and with the gate capacitance of the two quad devices on the net, averaged over an LO period in ngspice at each corner's bias, it gives the loss at 2.4 GHz, which must stay at or under 0.5 dB. The check also sums the merged extraction's capacitors on each net of the RF, LO and IF pairs and holds the two sides of each pair within 5%. The diffusion's own resistance is left out. A figure past its bound is printed as a miss line and the script exits 3; `make check-geometry` runs it through `rxbuild listed geometry`. Its cases are in tests/cases/geometry.
- `rxbuild check-card` holds the extreme corners at the card's resistor values. ngspice 45 applies the xhigh_po heads' temperature coefficients but not the body's, so the check writes a copy of the merged extraction for ss_cold and for ff_hot under build/card in which every xhigh_po body length is scaled by the body's factor (1.1234 at -20 C and the high section, 0.8705 at 85 C and the low section). One scaled 5.73/25 um unit must read the card's value, worked by hand, within 1%. The gain bench then runs at both corners and at 0.35, 0.40 and 0.45 V of LO, and every point must hold the gain and supply limits and the IF common-mode and VG goals. The change of gain from the unscaled to the scaled bench at ff_hot and 0.35 V must lie within 25% of the sizing code's change between its two load values. A point past a bound, or a gain change outside 25%, is a miss held to its row of signoff/pending.

The input-resistance study repeats the thesis's comparison of equations 4.4 and 4.5 with a simulation over the LO duty cycle D (Section 4.3.3, Figure 4.7) on our quad. Its bench holds the block's netlist with the replica taken out, an ideal VG, the block's loads returned to an ideal supply set at each point for 0.13 V of IF common mode, 1 nF on each IF node and an ideal LO. D comes from the fitted body-bias law. Equation 4.4 is evaluated with gm + gmb, the transconductance seen from a source whose body is held, and with gm alone as the thesis writes it. The simulated Rin is 1/Re of the LOP admittance at a small tone 40 MHz above the LO, from two runs with the tone of either sign. `rxbuild check-rin` in `make test` holds the method to a resistor and to an .ac run within 1%, and then needs at least three points of D of 0.4 or more on each of the schematic and the merged extraction at tt and 0.40 V of LO whose devices conduct from IF to LO throughout. Each such point must agree within 20% in both readings, and a miss is held to its row of signoff/pending. `make study` runs six LO amplitudes and nine duty cycles on both columns at tt, ss_cold and ff_hot and writes doc/rin_duty.md with its plot. doc/sizing.md describes the bench and its reasons.

The project needs the sign-off command `signoff` on the PATH, with the sky130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout and ngspice 45, and its tests need OpenROAD. Only a last line of `SIGNOFF PASS` is signed off.

### The list of what is not met

`signoff/pending` is the one list of what is not met, and CI prints it whole at the end of its run. It is a copy of the locked list in the shared plan, narrowed as rows are met. Each row is a key and its reason. Rows named `qpmixer:CHECK` are items of signoff's own checks that fail; signoff reads them, runs and prints those items anyway, and fails a row under which nothing fails. Rows named `brief:`, `ifchain:` and `lobuffer:` are parts of the specification not built yet: a study, a stretch row without its bench (a stretch row leaves once its bench measures it, met or not), the second release's blocks. A row `check:miss:CHECK.ITEM` is a figure of one of our own checks past its bound, and its reason opens with the figure and the bound, as in `0.5596 mV, at most 0.1 mV: words`. Only rows whose reason starts with `tool:`, where signoff itself is wrong or cannot serve the design, are added beyond these.

The own checks that can end in a miss (`check-fit`, `check-gain`, `check-card`, `check-rin` and `check-offset` of rxbuild, the geometry check and the flat-against-merged transient) read the list through one helper, rxcells::pending; the two that are not written in Rust print a line for each miss and run under `rxbuild listed CHECK -- COMMAND`. A miss without its row fails, and so does a row whose miss is gone (the message says to remove it), a figure more than the check's stated margin from the row's (worse, or better, when the row must be written again) and a row whose bound is not the check's. A missing, empty or garbled list fails and names the file. No release is cut while the list holds a row, other than one shown out of reach by analysis and three recorded attempts (design review, fifth review, row 27).

```
make        # every view into build/, the merged extraction, then signoff run signoff/qpmixer.toml
make extracted   # views, Magic's flat extraction of the block and its merged netlist
make test   # the library's tests, the merge and its check on hand-written netlists and on
            # the block's extraction, a 30 ns transient on the flat and merged netlists,
            # rxmeas against behavioural decks, the committed LEF
            # views loaded in OpenROAD, run.sh's refusals and its one thread, the
            # quad line's mismatch spread, the extracted resistor and capacitor
            # pairs against their hand values, the sizing code against ngspice 45,
            # the gain bench at tt against the sizing and the hand IF pole, the guard-ring
            # rule and the geometry check with their cases, the gain bench at ss_cold
            # and ff_hot with every load at the card's value, `rxbuild listed` with
            # its cases, and the short form of the input-resistance study; each own
            # check's misses are held to signoff/pending
make check-rings    # the guard-ring rule on every built GDS
make check-geometry # LO path resistance, gate network loss and pair capacitance of the block
make check-offset   # after `make`: the offset samples against the sizing's estimates
make study          # the input-resistance study at three corners: doc/rin_duty.md
```
