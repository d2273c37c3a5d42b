# CI budget

CI must finish within 60 minutes on two cores, and we budget 45. These figures were taken at the first layout, the switch quad test cell `rx_quad_tub`, on an Intel Xeon at 2.0 GHz.

## Parts of .ci/run

The whole script was run on a clean clone beside the shared folder, with an empty HOME and two cores:

```
git clone -q . ../ci-clone && cd ../ci-clone
HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'
```

| part | wall time | what it does |
|---|---|---|
| install | 0 s | every tool was already on the machine |
| views | 99 s | downloads and compiles the crates (empty cargo home), then `rxbuild views build` |
| test | 6 s | `cargo test --release` |
| signoff | 17 s | `signoff run signoff/qpmixer.toml` whole |
| total | 122 s | 201 s of user CPU |

A second run of the same command, on the commit that tied the layout margins to the kit rules, took 100 s (views 82 s, test 4 s, signoff 14 s).

On the commit that mended the LEF MACRO line (the LEF repair), the same command took 113 s (views 91 s, test 10 s, signoff 13 s). The test part now includes `tests/test_lef_openroad.sh`, seven OpenROAD runs of about half a second each.

With the mirror and pair test cells (six cells in all), the same command took 162 s (views 97 s, test 39 s, signoff 26 s). The test part now extracts the resistor and capacitor pairs and runs two ngspice decks of about 11 s each, most of it the kit's library load.

With the sizing code, the same command took 186 s (views 101 s, test 59 s, signoff 26 s). The test part now also runs the EKV fit at five corners, its check at tt, the tt bias solve and the one-tone run of the bare quad, about 20 s together on two cores.

Within the first sign-off run, drc took 11 s (the KLayout deck and Magic's full rules), lvs and pex 2 s each, and the `no_guard_ring_quad_tub` fault 3 s.

## Cost of an ngspice step

`benches/probes/quad_step_cost.sp` drives the extracted `rx_quad_tub` at tt with the bench conventions of the plan: an ideal 0.40 V LO a side at 2.400 GHz, a 2 mV differential tone at 2.402 GHz on VG = 0.165 V, 2 kohm and 200 fF on each IF node. It simulates 12 ns of settling and a 1 us window, once with a 4 ps maximum step and once with 8 ps. The extracted netlist came from `signoff extract signoff/qpmixer.toml rx_quad_tub` (68 transistors, one a finger, and lumped wiring capacitance). The same deck was also run with its `.include` pointed at the schematic, `views/rx_quad_tub.spice`, where each quad device is one line with m = 16.

```
OMP_NUM_THREADS=1 /usr/bin/time -v ngspice -b benches/probes/quad_step_cost.sp
```

| netlist | maximum step | accepted steps | CPU | steps per second | CPU for a 1 us window |
|---|---|---|---|---|---|
| extracted | 4 ps | 253,008 | 198.6 s | 1,274 | 196 s |
| extracted | 8 ps | 126,508 | 116.6 s | 1,085 | 115 s |
| schematic | 4 ps | 253,008 | 25.6 s | 9,884 | 25 s |
| schematic | 8 ps | 126,508 | 11.6 s | 10,928 | 11 s |

- Loading the kit's combined library costs about 10 s of CPU before the first step, in every run. That time goes to the `.lib` line itself. A deck that includes the files of the section directly, as signoff's own header does, loads in 0.34 s against 9.26 s of user CPU for the same one-transistor operating point, with the same current to ten digits. The sizing code writes its decks that way.
- The 2 MHz IF amplitude at 8 ps differs from 4 ps by 0.0002 dB, so 8 ps (52 points an LO period) is accurate enough for the benches.
- The mean supply current was 225.1 uA and the conversion gain 9.89 dB on the extracted netlist, against 225.2 uA on the schematic.
- The cost is in the transistor model, not in the matrix. A 112 ns run at 8 ps took the same 14,008 steps and the same time with KLU as with the default sparse solver (`option klu` against `option sparse` in a copy of the deck).

The runs above included the library by its absolute path, before the deck was changed to `$PDK_ROOT`, which names the same file.

## What this means for the benches

The plan's benches are about 70 transient runs. At 8 ps on this extracted netlist a 1 us run costs about 126 s of CPU with the library load, six times the 20 s that the plan allowed. Seventy such runs would take about 74 minutes on two cores, so the benches of step 3 cannot all use 1 us windows on a netlist with one transistor a finger. The step cost scales with the number of transistor instances (68 against 8), so these are the levers, in the order we intend to try them:

- The offset samples need only the mean of the differential IF after settling, so a window of about 0.1 us serves there. The 40 samples then cost about 15 minutes of CPU instead of 84.
- Signoff accepts the project's own extracted netlist (`extracted = "path"`) if it matches the schematic and holds at least half of Magic's capacitance. A netlist that merges each device's parallel fingers into one line with m would run about eight times faster.
- Wider fingers would reduce the instance count, but they raise the gate resistance at 2.4 GHz, so they are the last choice.

With the first lever alone, the gain, iip3, noise and half-width runs (22 runs of 1 us) and 40 short offset runs need about 61 minutes of CPU, or 31 minutes on two cores if the runs are spread over both. That leaves the rest of CI about 14 minutes. The whole `.ci/run` will be timed on two cores again when each bench lands.

## The gain bench on the block's schematic

The gain bench (benches/gain.sp) simulates 0.6 us at a maximum step of 8 ps: a 100 ns lead-in and the 0.5 us window. On the block's schematic, where each device is one line with m, a run costs 49 to 60 s of CPU (`/usr/bin/time -f "%U s user" target/release/rxbuild bench tt 0.40` gave 59.1 s, and `rxbuild bench ff_hot 0.35` 51.1 s).

| runs | count | CPU each | CPU |
|---|---|---|---|
| gain, 5 corners x 3 LO amplitudes | 15 | about 55 s | about 830 s |
| bw, the 0.40 V gain run again under the bench name that the locked row reads | 5 | about 55 s | about 275 s |
| half_switch_width fault, conv_gain clean and planted | 10 | about 55 s | about 550 s |
| `rxbuild check-gain` in `make test`: two gain runs, the bias solve, the one-tone run, the IF node | 1 | about 110 s | about 110 s |
| `rxbuild size` in `make test`: 15 bias decks | 1 | about 150 s | about 150 s |

A whole `signoff run signoff/qpmixer.toml` on eight cores took 314 s of wall time and 1,573 s of user CPU, most of it the 20 gain runs and the fault's runs.

With the block's schematic and the gain bench, `.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`) passed in 1,049 s, 17.5 minutes, with 1,751 s of user CPU:

| part | wall time | what is new in it |
|---|---|---|
| views | 95 s | the block's schematic |
| test | 178 s | `rxbuild size` at 15 points, the gain bench twice in `rxbuild check-gain`, tests/test_run_sh.sh |
| signoff | 776 s | spec 515 s (the 20 gain and bw runs), faults 260 s (the half-width patch: a cargo build in the copy and 10 gain runs) |

That leaves about 27 minutes of the 45 budgeted for the iip3 and offset benches of the next issue, on the schematic.

### Maximum step

The same run at tt and 0.40 V with a maximum step of 16 ps (`rxbuild bench tt 0.40 ".param tmax=16p"`) against 8 ps:

| figure | 8 ps | 16 ps | difference |
|---|---|---|---|
| CPU | 59.1 s | 31.2 s | -47% |
| conversion gain at 2 MHz | 13.371 dB | 13.432 dB | +0.06 dB |
| supply current | 269.41 uA | 271.95 uA | +0.9% |
| IF common mode | 0.1243 V | 0.1215 V | -2.8 mV |
| VG | 0.1152 V | 0.1158 V | +0.7 mV |

At 16 ps an LO period has 26 points. The gain moves by less than the 1 dB of the check against the sizing, but the current and the IF common mode move by about 1% of themselves, so the step is a lever for the extracted runs only where those figures have that margin.

### What the extracted runs will need

At 24 fingers a quad device, with the decoupling pair's dummies left out, the block has about 168 transistors after extraction (quad 100, replica 24, decoupling 44), against the plan's 50. At the first layout's 1.6 s of CPU per transistor per simulated us, a 0.6 us run costs about 160 s, and the 25 gain and fault runs alone about 4,000 s, 33 minutes on two cores, before the iip3 and offset runs. The step to the layout needs a netlist with each device's fingers merged into one line (signoff's `extracted`, which must match the schematic and hold at least half of Magic's capacitance), and then the 16 ps step where its accuracy allows.

## One gain run for the bandwidth, and one thread a run

The locked if_bandwidth row now reads the bandwidth that the gain bench prints, so the bw bench and its five runs are gone. benches/run.sh now adds a single-thread line to the start-up file of every run. Under signoff this changes nothing, because signoff's own start-up file, which run.sh read before as well, already sets one thread (a copy of the old run.sh printed `Threads: 1` for tests/cases/bench/threads.sp under `signoff sim`). The runs that had two threads were those of run.sh outside signoff. At tt and 0.40 V such a gain run took 50.5 s of user CPU in 25.6 s of wall time with the old run.sh, and 21.8 s in 21.9 s with one thread (`/usr/bin/time` around run.sh on two cores, with signoff's tt header and the block's schematic).

`.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`), before and after this change, on the same machine:

| part | before (fd7fb89) | after (7cc0d8a) | what changed |
|---|---|---|---|
| views | 66 s | 44 s | nothing; both runs fetch the crates into an empty cargo home, so this part varies with the download |
| test | 96 s | 86 s | `tests/test_mult_spread.sh` (three ngspice runs of 200 instances) and the thread cases of `tests/test_run_sh.sh` added |
| signoff | 347 s | 297 s | spec 242 s against 191 s (20 gain runs against 15), faults 105 s against 106 s |
| total | 510 s, 848 s of user CPU | 427 s, 692 s of user CPU | |

The run before the change ended SIGNOFF FAIL, because the lock had changed and its copy was not yet made. A second thread under signoff does not explain the 1,049 s recorded above for the first schematic, because the same run.sh had one thread under this signoff. On this machine the gain run at tt costs about 22 s of CPU, where the table above gives 59 s.

## The iip3 and offset benches on the block's schematic

Each iip3 run is one ngspice process with two 0.6 us transients (-35 and -30 dBm a tone) at an 8 ps step and reltol 1e-5, which the IM3 bins need (design review, findings from the IIP3 and offset benches, row 1). Each offset run is one mismatch sample of 0.2 us, a 100 ns lead-in and the 0.1 us window, at ngspice's default tolerances. The CPU per run comes from `signoff sim` of each bench alone on six cores, with the user time of the whole command divided by its runs, signoff's own work included:

| bench | command | runs | CPU | CPU a run |
|---|---|---|---|---|
| iip3 | `signoff sim signoff/qpmixer.toml iip3 --schematic -j 5` | 5 corners | 379 s | 76 s, two transients |
| offset | `signoff sim signoff/qpmixer.toml offset --schematic -j 6` | 40 samples x 3 corners | 1,124 s | 9.4 s |
| gain | (above) | 5 corners x 3 LO amplitudes | about 330 s | about 22 s |

At the default reltol a corner's two iip3 runs cost about 51 s of CPU (tt), so the tighter tolerance costs about 40%.

`.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`), before and after the two benches:

| part | before (7cc0d8a) | after (8965031) | what changed |
|---|---|---|---|
| views | 44 s | 53 s | the rxmeas crate; the cargo home is empty in both |
| test | 86 s | 92 s | `tests/test_rxmeas.sh`: three behavioural ngspice runs of about 1 s each |
| signoff | 297 s | 1,037 s | spec 191 s against 921 s (the 5 iip3 and 120 offset runs added), faults 106 s against 115 s |
| check-offset | | 21 s | three bias decks and three nominal offset runs |
| total | 427 s, 692 s of user CPU | 1,203 s, 2,212 s of user CPU | |

The run ended SIGNOFF OPEN with every failing item on its pending row, and exit status 0. That leaves about 25 of the 45 budgeted minutes.

### Against the plan's table

The plan's table (Build and CI) counts the bench rows on the block's merged extraction, at a 16 ps step. The schematic at 8 ps already costs:

| work | plan, extracted at 16 ps | schematic at 8 ps, measured |
|---|---|---|
| gain, 15 runs | 600 s | about 330 s |
| iip3, 10 transients in 5 runs | 400 s | 379 s, at reltol 1e-5 |
| offset and gain over mismatch, 120 runs | 1,680 s | 1,124 s |
| together | 2,680 s | about 1,830 s |

The third review's recount put the bench rows at 4,020 s in all; the plan's present table adds the fault copies, the block's own checks and one noise run a corner, and counts 4,750 s. The merged extraction has the schematic's instances and adds Magic's wiring capacitors. If that costs 1.5 times the schematic, the three benches need about 2,750 s of CPU at 8 ps, and CI about 3,100 s before the noise bench, the block's DRC, LVS and extraction and the rebuild in the half-width fault's copy, which is over half of the 45 minutes on two cores already. The 16 ps step saved 47% on the gain run (above), so the next step measures the extracted runs first and moves to 16 ps only where the gain agrees within 0.1 dB and the IIP3 within 0.5 dB at tt. The iip3 runs at 16 ps must also keep their IM3 bins 10 dB over the floor, as they do at 8 ps.

## The block's merged extraction

The block now has its layout, and every row runs on Magic's extraction with the parallel fingers of each device merged (10 transistor lines and 10 resistors from 278 extracted devices). The gain bench keeps its 8 ps step. The iip3 bench moved to 4 ps, because at 8 ps a discretization product at 24 MHz stood within 10 dB of the ss_cold IM3 bin and rxmeas refused the run (design review, findings from the block layout, row 6). No bench uses 16 ps, so the comparison of 16 ps with 8 ps that the plan asks before such a step was not needed.

The CPU a run comes from `signoff sim` of each bench alone on five cores (`taskset -c 2,3,4,5,7 signoff sim signoff/qpmixer.toml BENCH -j 5`), with the user time of the whole command divided by its runs:

| bench | runs | CPU | CPU a run | on the schematic |
|---|---|---|---|---|
| gain, 5 corners x 3 LO amplitudes | 15 | 301 s | 20 s | about 22 s |
| iip3, two transients a corner at 4 ps | 5 | 440 s | 88 s | 76 s at 8 ps |
| offset, 40 samples x 3 corners | 120 | 827 s | 6.9 s | 9.4 s |

The merged extraction costs no more than the schematic. The same gain run at tt on Magic's flat file (`signoff sim -D merged= signoff/qpmixer.toml gain --corner tt`) took 950 s of CPU for three runs, about 16 times the merged file's. In `make test` the 30 ns transient took 13.9 s on the flat file and 2.0 s on the merged one.

`.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`), at 38c483e:

| part | wall time | what is in it |
|---|---|---|
| extracted | 51 s | the crates into an empty cargo home, the views, Magic's flat extraction of the block and the merge |
| test | 110 s | as before, and the merge tests, the merge check on the block and the 30 ns flat and merged transients |
| signoff | 874 s | drc, lvs and pex 11 s each, spec 774 s, faults 99 s |
| check-offset | 29 s | |
| total | 1,064 s, 1,942 s of user CPU | |

The run ended SIGNOFF PASS. Against the plan's table:

| work | plan, CPU at 16 ps | measured |
|---|---|---|
| gain, 15 runs | 600 s | 301 s |
| iip3, 10 transients in 5 runs | 400 s | 440 s at 4 ps |
| offset and gain over mismatch, 120 runs | 1,680 s | 827 s |
| half-width fault: rebuild, extraction and merge in a copy, gain at 5 corners | 320 s | 99 s of wall time on two cores for both faults |
| guard-ring fault | 150 s | (the quad test cell's case only, within the 99 s above) |
| noise, one 2 us run a corner | 700 s | no noise bench yet |
| build, `make test`, DRC, LVS and extraction of the test cells and the block | 900 s | 51 s + 110 s + 33 s of wall time |
| total | 4,750 s, 40 min on two cores | 1,942 s of user CPU, 17.7 min on two cores without the noise runs |

That leaves about 27 of the 45 budgeted minutes for the noise bench, the block's guard-ring fault and the checks of the drawn block.

## The checks of the drawn block

The guard-ring rule, the geometry check and the card-value check run in `make test`, and the block's guard-ring fault runs in signoff's faults group. Each step of `make test` was timed alone on two cores (`taskset -c 2,3`) in the work tree, at a3c1c4d:

| step | wall time on two cores | what it runs |
|---|---|---|
| `python3 tests/test_guard_rings.py` | 34 s | 28 layout cases and the built GDS files, one KLayout process each |
| `make check-rings` | 1 s | the rule on the seven built GDS files |
| `python3 tests/test_geometry.py` | 27 s | 26 cases, one of them an ngspice run of the quad devices with the channel on |
| `checks/geometry.py` on the block | 47 s | the resistor networks in about 3 s, and five ngspice runs of the gate capacitance, two at a time |
| `rxbuild check-card` | 245 s | two unit operating points, six gain benches on the scaled copies, the unscaled bench and the sizing at ff_hot and 0.35 V |

The geometry check's ngspice runs loaded the kit through a `.lib` line, about 10 s of CPU each. They now include the section's files directly, as the sizing code does, and the check takes 6.4 s with the same capacitances to four digits. The guard-ring fault adds under 10 s to the faults group, a copy of the GDS and one run of the rule.

`.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`), at a3c1c4d:

| part | wall time | what is in it |
|---|---|---|
| extracted | 130 s | the crates into an empty cargo home, the views, Magic's extraction of the block and the merge |
| test | 679 s | as before, and the three checks above (354 s of it) |
| signoff | 2,777 s | drc 34 s, lvs and pex 39 s each, spec 2,482 s, faults 292 s |
| check-offset | 61 s | |
| total | 3,646 s (60.8 min), 6,550 s of user CPU | |

The run ended SIGNOFF PASS with exit status 0, but it took more than the 60 minutes. The machine had slowed by about 2.5 times since the block's layout was timed, not the block. The gain bench at tt and 0.40 V of LO on one core (`rxbuild bench tt 0.40 "" build/extracted/qpmixer_merged.spice`) took 45 s of CPU on this layout and 51 s on the block layout's own commit (a43994c), built again in a worktree, where the block layout's timing gave 20 s a run. At that speed the run above would take about 24 minutes. The three new checks cost about 310 s of the 679 s on this machine after the geometry check's change, and `rxbuild check-card` is the largest of them.

The same command at b406d89, after the geometry check's change, took 3,040 s (50.7 min) with 5,489 s of user CPU, on the same slowed machine: extracted 122 s, test 517 s, signoff 2,351 s (spec 2,054 s, faults 295 s) and check-offset 50 s. It ended SIGNOFF PASS with exit status 0.

## The list of what is not met

The own checks now hold their misses to signoff/pending (`rxbuild listed` and rxcells::pending), and `make test` gained tests/test_listed.sh, 18 short shell commands of about 1 s in all. `.ci/run` with the same command at 12adecf took 2,625 s (43.8 min) with 4,708 s of user CPU: extracted 114 s, test 491 s, signoff 1,973 s (spec 1,730 s, faults 240 s) and check-offset 47 s. It ended SIGNOFF PASS with exit status 0 and printed the list, which ends with brief:stretch:nf_dsb and the five check:miss rows.

## The input-resistance study

`make test` gained `rxbuild check-rin`, the short form of the study: the method check (a resistor and a held bias with its .ac run) and twelve points at tt, each a run with the IF nodes held, six operating points of the load and two 30 ns transients with the tone of either sign. On two cores (`RXCELLS_JOBS=2 taskset -c 2,3 bash -c 'time target/release/rxbuild check-rin'`, on the tree after e5ed829, whose decks differ from it only by one unused variable) it took 85 s of wall time and 159 s of user CPU, which puts about 1.5 minutes on the 43.8 of the last timed run.

The full study is not part of CI. `make study` at e5ed829 ran its 324 points and the method check on six workers in 750 s of wall time with 73 min of user CPU (`time make study` with RXCELLS_JOBS=6), about 14 s of CPU a point.

`.ci/run` on a clean clone with an empty HOME and two cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run'`) at eda4725 took 2,913 s (48.6 min) with 5,252 s of user CPU: extracted 107 s, test 514 s, signoff 2,228 s (spec 1,940 s, faults 286 s, lvs and pex 74 and 73 s) and check-offset 64 s. It ended SIGNOFF PASS with exit status 0. The sign-off part took 255 s more than at 12adecf with no change to what it runs, so the machine was slower than at that run, and the short form's share is the 85 s measured alone. The run is past the 45 minutes that we budget, and 11 minutes inside the 60 that CI allows.
