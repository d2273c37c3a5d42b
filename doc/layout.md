Block layout
============

The mixer's layout is its four framed primitives and the wires between them, drawn by
crates/qpmixer/src/layout.rs from the same description that writes its schematic. The parts
are stacked on one vertical axis, so that the circuit's left and right halves mirror each
other:

| place | part | frame |
|---|---|---|
| top | load pair, 4 + 4 xhigh_po units of 5.73/25 um in one ABBA row with a dummy at each end | p+ substrate ring |
| upper middle | switch quad, 40 fingers of 7.35/0.25 um a device in two rows | deep n-well tub in a substrate ring |
| lower middle | replica pair, 8 fingers of 6.125/0.25 um a device, ABBA | deep n-well tub in a substrate ring |
| bottom | VG decoupling, 2 + 2 native MOS-capacitor units of 20 fingers of 11/0.9 um, two rows | p+ substrate ring |

The block measures 98.7 by 131.4 um (12,968 um2). The two tubs are 4 um apart, which keeps
their deep n-wells 6.3 um apart (dnwell.3 in Magic's rules). The decoupling pair keeps its HVI
at least 0.7 um from every n-well (hvi.5, which neither deck checks on GDS input), and a test
of the block holds it there.

Wiring
------

Every connection leaves its part on met2, along the part's own track or bus, and reaches a
met3 spine beside the stack through a row of via2. No block wire therefore crosses a part's
own met3. Each side carries five spines, from the parts outwards:

| left | right | width |
|---|---|---|
| LOP | LON | 2.5 um |
| IFP | IFN | 1.0 um |
| VG | VG | 2.0 um |
| VDD | VDD | 2.0 um |
| VSS | VSS | 2.0 um |

The tubs' body, n-well and substrate rings are strapped on met2 along their bottom sides, with
a row of via1 on each, and those straps run out to the VSS and VDD spines. The two VG spines
are joined below the decoupling pair, where the VG pin sits on the bottom edge. The VDD pins
are at the top of the VDD spines and the VSS pins at the bottom of the VSS spines. RFP, LOP and
IFP leave on the left edge, and RFN, LON and IFN on the right. RFP and RFN leave at the same
height. The LO and IF pins are not mirrored, because each LO plate grows away from the channel
(section LO feed), so IFP lies below LOP and IFN above LON, at the heights that the LEF gives.

LO feed
-------

The quad's LO buses are 0.4 um wide and 51 um long. Fed from one end they would add several
ohms to the 10 ohm of the LO port. A met3 strap therefore runs over each LO bus and half way
across the row that it feeds, stitched to the bus by via2 along its length. Each strap is fed at
one end from a wide met2 plate that passes under the RF strap at the end of the quad and runs
out to the LO spine and pin. Under the RF strap at the other end a short plate of the same LO
net is placed as well. Without it, each RF net sees one LO net over its strap and the other
one not at all. In a first extraction that gave LOP 11.1 fF to RFP against 8.6 fF to RFN, a
1 mV offset on the differential IF at ss_cold and an f1 + f2 product 10 dB above the
schematic's. The straps also stop half way across their rows, away from the gate buses, which
took the difference from 1.7 fF to 0.6 fF.

Each plate reaches 4 um into its row under the strap, where 81 via2 cuts land it on the strap,
and the balancing plates reach as far. Outside the quad's frame each plate grows 5.5 um away
from the channel (LOP up, LON down, the most that the quad's ring straps leave below LON), with
met1 under it and a via1 array between the two. The geometry check (checks/geometry.py) gives
0.931 ohm from the LOP pin to the sources and 0.934 ohm for LON, against the plan's 1 ohm a side.
The first layout measured 1.387 and 1.391 ohm, of which the 4 um plate took 0.77 ohm. Copies of
the layout were extracted and checked with three variants. The differential LO to RF coupling
below is LOP to RFP plus LON to RFN, less the two cross terms, from the merged extraction.

| variant | LOP (ohm) | LO to RF, differential (fF) |
|---|---|---|
| first layout | 1.387 | 1.16 |
| plates grown up to the RF riser, landings 1.2 um into the rows | 0.964 | not read |
| plates grown up to the RF riser, landings 4 um into the rows | 0.885 | 2.09 |
| plates grown up to the quad's frame, landings 4 um into the rows (drawn) | 0.931 | 1.49 |

A grown plate beside the riser couples LOP to RFP and LON to RFN, and the longer landings cover
the first gates of each row, which belong to one RF net. The drawn variant keeps 7% of margin
on the resistance for 0.33 fF more of the coupling. The LO path's parts on the extraction of
this layout:

| part | LOP (ohm) |
|---|---|
| met2 (plates, landings, buses) | 0.332 |
| licons on the source diffusion (185 ohm a cut, 969 cuts) | 0.197 |
| met3 (strap and spine) | 0.135 |
| via1 (one a source strip, and the plate array) | 0.111 |
| met1 (source strips and the plate) | 0.078 |
| via2 | 0.067 |
| mcon | 0.011 |
| total | 0.931 |

The quad's gate buses alternate between the rows: RFP takes the inner bus of the top row and
the outer bus of the bottom row, and RFN the other two. With RFN outer in both rows, RFN had
6.6% more wiring capacitance than RFP.

Finger sizes
------------

The finger counts are chosen for gate resistance and latch-up reach, because the extracted
netlist is merged and its size no longer depends on them.

* A quad gate is contacted at one end with one poly contact. A finger has about
  152 ohm of contact, 58 ohm of poly from the head to the diffusion and one third of its
  48.2 ohm/sq body, which is 682 ohm for 7.35/0.25 um. The 80 fingers of an RF net then give
  8.5 ohm by hand. The earlier 24 fingers of 12.25 um gave 21 ohm.
* The geometry check measures 19.29 ohm on RFP and 19.20 ohm on RFN. The fingers account for
  8.9 ohm of it (the poly head reads about 75 ohm a finger, and each finger adds an mcon and a
  via1). The rest is wiring that the hand figure left out: the 1 um met2 lead from the pin
  (2.9 ohm), the two 0.4 um gate buses fed from one end (2.7 ohm), a pair of via2 cuts at the
  pin and one at each bus (3.4 ohm) and the met3 strap (1.4 ohm).
* The gate capacitance at the operating point, BSIM4's cgg of the net's two devices averaged
  over an LO period, is 0.40 to 0.42 pF over the corners, because the devices spend most of the
  period in weak inversion. The loss is then 0.059 to 0.065 dB. With the channel held on (gate
  at 1.8 V) cgg is 1.03 pF and the loss would be 0.37 dB, still under the 0.5 dB budget. The
  1.5 pF of the first hand figure is above the 1.22 pF of the oxide alone.
* A decoupling finger of 26 um put diffusion more than 15 um from the ring (LU.2 in Magic's
  rules), so the units have 11 um fingers.
* The decoupling carries 80 fingers of 11/0.9 um. An AC analysis of the merged device line at
  tt (benches/probes/cvg_ac.sp) gives 1.85, 2.12 and 2.27 pF at VG of 0, 0.107 and 0.2 V, and
  the extraction adds 0.20 pF of wiring on VG, so C_VG is 2.05 to 2.47 pF over the VG range
  of the corners. The sizing code's own figure, BSIM4's cgg averaged over an LO period, reads
  about 25% lower. The reason was not traced.

Figures before and after extraction
-----------------------------------

The gain bench on the schematic (`signoff sim signoff/qpmixer.toml gain --schematic
--at lo=0.35,0.40,0.45`) and on the merged extraction (`signoff run
signoff/qpmixer.toml`), both at the sizes above. Gain is at 2 MHz IF, the current includes
IBIAS, and IF CM and VG are the means over the window. Every figure is as ngspice 45 gives
the xhigh_po load, with no temperature coefficient.

| corner | LO (V) | gain sch (dB) | gain ext (dB) | current sch (uA) | current ext (uA) | IF CM sch (V) | IF CM ext (V) | VG sch (V) | VG ext (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 13.19 | 13.17 | 261.6 | 261.0 | 0.1329 | 0.1336 | 0.1722 | 0.1746 |
| tt | 0.40 | 13.30 | 13.27 | 267.0 | 266.2 | 0.1270 | 0.1278 | 0.1164 | 0.1192 |
| tt | 0.45 | 13.37 | 13.35 | 272.4 | 271.4 | 0.1210 | 0.1221 | 0.0598 | 0.0630 |
| ss_cold | 0.35 | 14.93 | 14.90 | 251.2 | 250.5 | 0.1061 | 0.1070 | 0.2287 | 0.2314 |
| ss_cold | 0.40 | 15.07 | 15.04 | 257.3 | 256.4 | 0.0984 | 0.0996 | 0.1721 | 0.1753 |
| ss_cold | 0.45 | 15.18 | 15.14 | 263.1 | 262.0 | 0.0910 | 0.0924 | 0.1146 | 0.1184 |
| ff_hot | 0.35 | 10.99 | 10.98 | 271.4 | 270.8 | 0.1638 | 0.1644 | 0.1109 | 0.1129 |
| ff_hot | 0.40 | 11.07 | 11.05 | 276.0 | 275.3 | 0.1595 | 0.1602 | 0.0561 | 0.0585 |
| ff_hot | 0.45 | 11.12 | 11.09 | 280.8 | 279.8 | 0.1550 | 0.1559 | 0.0005 | 0.0033 |
| sf | 0.35 | 13.26 | 13.25 | 264.3 | 263.7 | 0.1300 | 0.1306 | 0.1287 | 0.1303 |
| sf | 0.40 | 13.37 | 13.35 | 269.8 | 269.0 | 0.1239 | 0.1248 | 0.0729 | 0.0747 |
| sf | 0.45 | 13.45 | 13.42 | 275.3 | 274.3 | 0.1178 | 0.1189 | 0.0162 | 0.0184 |
| fs | 0.35 | 13.12 | 13.10 | 259.0 | 258.5 | 0.1358 | 0.1364 | 0.2158 | 0.2191 |
| fs | 0.40 | 13.23 | 13.20 | 264.4 | 263.6 | 0.1298 | 0.1307 | 0.1601 | 0.1639 |
| fs | 0.45 | 13.30 | 13.27 | 269.7 | 268.7 | 0.1240 | 0.1251 | 0.1035 | 0.1079 |

The extraction lowers the gain by 0.01 to 0.04 dB and the current by 0.5 to 1.1 uA, and
raises the IF common mode by 0.6 to 1.4 mV and VG by 1.6 to 4.4 mV. The widened LO plates
(section LO feed) moved no extracted figure of the table by more than 0.005 dB of gain, 0.1 uA
of current or 0.1 mV of VG (``signoff run signoff/qpmixer.toml`` at this layout).

Card values at the extremes
---------------------------

ngspice 45 applies the kit's temperature coefficients to the xhigh_po heads but not to the body,
so signoff sees R_L at 25 C at ss_cold and ff_hot. ``rxbuild check-card`` runs the gain bench on
copies of the merged extraction with every body length scaled to the card's value (1.1234 at
ss_cold, 0.8705 at ff_hot). The two sets of figures side by side, signoff's from
``signoff run signoff/qpmixer.toml`` and the card's from ``rxbuild check-card``:

| corner | LO (V) | gain signoff (dB) | gain card (dB) | current signoff (uA) | current card (uA) | IF CM signoff (V) | IF CM card (V) | VG signoff (V) | VG card (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.35 | 14.90 | 15.61 | 250.5 | 246.9 | 0.1070 | 0.0762 | 0.2315 | 0.2315 |
| ss_cold | 0.40 | 15.04 | 15.77 | 256.4 | 252.8 | 0.0996 | 0.0678 | 0.1755 | 0.1754 |
| ss_cold | 0.45 | 15.14 | 15.89 | 261.9 | 258.5 | 0.0925 | 0.0597 | 0.1185 | 0.1184 |
| ff_hot | 0.35 | 10.98 | 9.99 | 270.8 | 273.6 | 0.1644 | 0.1924 | 0.1130 | 0.1130 |
| ff_hot | 0.40 | 11.05 | 10.05 | 275.3 | 278.2 | 0.1602 | 0.1887 | 0.0586 | 0.0586 |
| ff_hot | 0.45 | 11.09 | 10.08 | 279.8 | 282.6 | 0.1560 | 0.1851 | 0.0034 | 0.0034 |

At the card's values the least gain is 9.99 dB (ff_hot, 0.35 V of LO), the IF common mode spans
0.060 to 0.192 V and VG stays at or under 0.232 V, so every point holds the specification's
limits and the goals. The IF common mode at ff_hot comes within 8 mV of its 0.20 V goal, where
signoff's figure leaves 36 mV.
