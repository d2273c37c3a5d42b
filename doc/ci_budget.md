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
