# Primitives

Every primitive is one Rust description in `crates/rxcells/src/prims` that writes its SPICE subcircuit, GDS cell and LEF macro. The test cells below are built by `rxbuild views`, and each is a cell of `signoff/qpmixer.toml`, so CI checks its DRC, LVS, extraction and LEF on every run.

## Current mirror

`CurrentMirror` holds a reference and k outputs of one unit (flavour, finger width, length, fingers) in a single row. The fingers come in pairs about a drain strip, and neighbouring pairs share the source strip. Pairs are placed mirror-symmetric about the row centre, so every output has the reference's centroid and runs half its fingers in each current direction. A dummy gate tied to the source ends each side of the row. All gates sit on one met2 bus above the row, and a met3 strap at the left end ties it to the reference drain bus below.

| Port | Description |
|---|---|
| REF | reference drain and the common gate |
| OUT1 .. OUTk | output drains |
| S | common source |
| B | bulk: the substrate, the pFET's own n-well, or a deep n-well tub's body |

Two devices with an odd number of finger pairs cannot share the centre, so such a mirror is refused (`centroid.mirror`). A 1:1:8 mirror therefore needs units of four fingers.

## Common-centroid pair

`CentroidPair` repeats a unit in ABBA (one row) or in a 2x2 arrangement (A B over B A, repeated along the rows), with a dummy unit at each row end whose terminals all go to the body. Each net of a side has its own met2 track in a channel below the row or between the two rows, and every unit bus reaches its track through a met3 stub. Facing rows take alternate stub places, so no two stubs meet in the channel. The units are:

| Unit | Terminals | Device |
|---|---|---|
| `Mos` | D, G, S | any of the three flavours |
| `XhighPo` | P, N | sky130_fd_pr__res_xhigh_po at one of the kit's five widths (0.35, 0.69, 1.41, 2.85 and 5.73 um) |
| `MosCap` | P | nfet_03v3_nvt with drain, source and body on the body net B |

The pair's ports are the unit's terminals with the side appended (DA, GA, SA, DB, GB, SB) and B. Sides of unequal unit count are refused (`centroid.sides`).

The xhigh_po length is the model length, which Magic measures between the inner edges of the head cuts. Each head is 2.16 um of poly with 0.19 x 2.0 um cuts. Magic extracts a head as contacted whether or not its cuts are drawn, so a unit test counts them.

## Transistor flavours

| Flavour | Model | Length | Layers besides diffusion, poly and contacts |
|---|---|---|---|
| NfetLvt | sky130_fd_pr__nfet_01v8_lvt | 0.15 um and up | NSDM, LVTN |
| PfetLvt | sky130_fd_pr__pfet_01v8_lvt | 0.35 um and up | PSDM, LVTN, n-well on B |
| NfetNative | sky130_fd_pr__nfet_03v3_nvt | 0.5 to 0.908 um | NSDM, LVTN, LVID, HVNTM, HVI |

Neither DRC deck checks the native device's length, so the model bins are enforced when the transistor is built. Neither deck checks the HVI to n-well spacing (hvi.5, 0.7 um) on GDS input either, so a block that puts a native device beside an n-well must keep it by construction.

## Test cells

Areas and wiring capacitance are from `signoff run signoff/qpmixer.toml` on the commit that added the cells.

| Cell | Contents | Ports | Size (um) | Wiring (fF) |
|---|---|---|---|---|
| rx_mirror_p | pfet_01v8_lvt 1:4, 2/0.35 um fingers, units of 2 | REF OUT1 S B SUB | 14.86 x 9.86 | 28.9 |
| rx_mirror_n | nfet_01v8_lvt 1:1:8, 2/0.5 um fingers, units of 4, in a tub | REF OUT1 OUT2 S B NW SUB | 45.34 x 13.74 | 173.6 |
| rx_pair_nat | nfet_03v3_nvt 2x2, 6 fingers of 5/0.5 um a unit | DA GA SA DB GB SB B | 28.71 x 23.37 | 62.7 |
| rx_pair_res | xhigh_po ABBA, 2.85/5.52 um units, two in parallel a side | PA NA PB NB B | 27.27 x 15.85 | 26.2 |
| rx_pair_cap | nfet_03v3_nvt capacitor, 2x2 repeated twice, 18 fingers of 10/0.9 um a unit | PA PB B | 146.19 x 30.57 | 251.0 |

Every cell sits inside a closed p-tap ring. The rings and tubs round a primitive are drawn by `framed` in `crates/rxcells/src/prims/frame.rs`, which frames the block's primitives as well. The pFET mirror has an n-tap ring in its n-well (B) inside the substrate ring (SUB), and the nFET mirror a deep n-well tub whose body ring is B and whose n-well is NW. A tub refuses contents with any n-diffusion 15 um or more from its body ring (LU.2.1), measured from each diffusion shape to the nearest side of the ring. The dummy units of a pair can be left out where its sides need no matching, as in the block's decoupling pair, whose two sides are both on VG.

## Resistance and capacitance against hand values

`make test` extracts both passive pairs, simulates them in ngspice 45 at tt and compares each side with its hand value (`tests/pair_values.py`, within 5% for resistance and 10% for capacitance).

| Figure | Extracted | Hand | Error |
|---|---|---|---|
| rx_pair_res side A | 1999.14 ohm | 1999.24 ohm | -0.01% |
| rx_pair_res side B | 1999.14 ohm | 1999.24 ohm | -0.01% |
| rx_pair_cap side A | 2.170 pF | 2.080 pF | +4.4% |
| rx_pair_cap side B | 2.173 pF | 2.080 pF | +4.5% |

The hand resistance is the kit's model equation at low bias: 2000 ohm per square over the biased length and width, (L - 0.0592)/(W - 0.056), plus two heads of 188.2/(W - 0.056 + 1.41) ohm, for two 4.0 kohm units in parallel. The hand capacitance is Cox (L - 2 dlc) + 2 cgso per unit width, with toxe = 11.6 nm, dlc = 49.5 nm and cgso = 0.252 fF/um from the native model cards, which gives 2.888 fF/um at L = 0.9 um. The simulated figure is taken with the plates 1.0 V above the body, in strong inversion, and includes the extracted wiring. At 0.2 V the same side measures 1.985 pF.

The body of the kit's xhigh_po model is a resistor whose value is an expression, and ngspice 45 does not apply its temperature coefficient (tc1 = -2.47e-3 /K, tc2 = 2.7e-6 /K2 about 25 C) to it. `benches/probes/xhigh_po_temperature.sp` measures side A of the extracted rx_pair_res and also scales it by the card's coefficients by hand, heads included (they are 4.5% of the side).

| Temperature | ngspice 45 | With the card's coefficients |
|---|---|---|
| -40 C | 1997.97 ohm | 2341.5 ohm |
| -20 C (ss_cold) | 1998.87 ohm | 2232.0 ohm |
| 27 C | 1999.14 ohm | 1989.3 ohm |
| 85 C (ff_hot) | 1995.93 ohm | 1719.5 ohm |
| 100 C | 1994.46 ohm | 1655.3 ohm |

The design review records what this means for the block.
