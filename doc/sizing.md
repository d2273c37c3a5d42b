Sizing
======

The quad, the replica, the loads and the bias are sized by `rxbuild size`, which runs
the kit's devices in ngspice 45 over one LO period at every corner of the specification
and at 0.35, 0.40 and 0.45 V of LO a side. The device relations of the thesis
(Ultra-Low-Power Wireless Systems for Autonomous Sensor Networks, Section 2.4) are fitted
alongside for each flavour and held to fresh operating points.

Chosen sizes
------------

| part | size |
|---|---|
| quad device | 40 fingers of 7.35/0.25 um, 294 um wide, WL = 73.5 um2 |
| replica device | 8 fingers of 6.125/0.25 um, 49 um wide, WL = 12.25 um2 |
| load side | four xhigh_po units of 5.73/25 um in parallel, 2.2 kohm at tt |
| IBIAS | 20.0 uA |
| VG decoupling | native MOS-capacitor pair in two rows, 2 + 2 units of 20 fingers of 11/0.9 um, both sides on VG; 2.54 pF by hand, 2.12 pF by an AC analysis at tt and VG = 0.107 V |

The quad is sized for matching at the corner of highest gain, which is ss_cold. Its
finger count is set by the gate resistance at 2.4 GHz, because the block is signed off on
an extraction whose parallel fingers are merged, so the count no longer costs simulation
time (doc/layout.md). The tub holds every n-diffusion within 15 um of its body ring
(LU.2.1), measured from each diffusion shape to the nearest side of the ring. The
decoupling units have 11 um fingers in two rows, which keeps their diffusion within Magic's
LU.2 reach of the ring, and 20 fingers a unit, which keeps C_VG within 2 to 2.5 pF with the
block's wiring on VG.

The load drop is set by the IF common-mode window, 0.05 to 0.20 V. The drop rises by
about two thirds from ff_hot to ss_cold, because the quad current is nearly constant
while the load's resistance follows the xhigh_po temperature coefficient, so the window
leaves little room. The replica is large enough that its 3-sigma mismatch costs under
0.5 dB of gain. IBIAS then follows from the replica's width ratio and the quad current.

At these sizes the gain lies between 10.0 dB (ff_hot, 0.35 V of LO) and 16.0 dB
(ss_cold, 0.45 V) with the load's temperature coefficient, the supply current between
251 and 279 uA, VG between -0.01 and 0.22 V, and the 3-sigma offset reaches 14.4 mV at
ss_cold by the budget's formula. The 14 mV offset target is missed there by 0.4 mV,
while the 20 mV limit holds. The gain spread of 6 dB between ff_hot and ss_cold comes
from g1/I_avg, which scales with 1/T (about 2.5 dB), and from the load drop, which
follows the resistor's temperature coefficient (about 4 dB). A bias current that rises
with temperature would narrow it, and is left to the bias generator.

Block figures
-------------

For each corner and LO amplitude a single deck finds VG where the mean current of the two
replica devices over one LO period equals IBIAS, then the IF voltage where the load drop
meets the mean current of a quad device, each by 30 bisections on one-period transients.
The final period of each solve is written out, and the code takes the quad's mean current,
the fundamental of gm(t) and the mean gds from it.

* One LO node is drawn as the block has it: the sine LO source behind the port's 10 ohm,
  one replica device, the node's two quad devices and the quad's two dummies, with the
  primitives' own junction areas. The quad's gate follows VG while VG is solved. The
  10 ohm and the quad's source capacitance lower the LO at the node by about 4%, and VG
  rises by about 1.2 V for each volt of lost amplitude, so an ideal LO put VG 21 mV low
  against the gain bench at tt.
* The gain is G = g1 (R_L || 1 / (2 gds_avg)). The budget's G = (g1/I_avg) V_RL/2
  leaves out the output conductance of the two quad devices on each IF node, which
  costs about 1 dB (design review, findings from the sizing code).
* ngspice 45 drops the xhigh_po temperature coefficients, so each point is solved twice,
  once with the load as ngspice gives it and once with the card's body and head
  coefficients applied by hand (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 for the body,
  tc1 = -4.3e-4 and tc2 = -1.3e-5 for the heads, tnom = 25 C).
* The offset is 3 G sqrt((1.07 sigma_VT)^2 + (V_RL/2 sigma_R/R)^2) from the budget, with
  sigma_VT = 5.456 mV um / sqrt(WL) and the xhigh_po body and head coefficients of the
  kit's matching model. It is also given with the factor 2 gm_avg / g1 of the quad's own
  gm(t) in place of 1.07 and the load term as sqrt(2) V_RL sigma_R/R. The offset bench's
  40 samples at tt, ss_cold and ff_hot on the merged extraction give 9.29, 11.36 and
  7.21 mV, 7 to 11% under the formula at the resistance that the benches see
  (`make check-offset` after a sign-off run). On the schematic with 24 quad fingers they
  gave 10.39, 12.81 and 8.02 mV, within 4%.
* The replica loss is the gain lost when VG sits 3 sigma_VT / sqrt(2) of a replica device low.
* A path's edge VDS is the least drain-source voltage while the device carries at least
  a tenth of its peak current.
* The VG time constant is the decoupling pair's simulated capacitance and the mean gate
  capacitance of the quad and the replica, over d(IBIAS)/dVG. The gate capacitance is
  taken with the drains held, so the Miller part of the quad's gate-drain capacitance
  through the IF nodes is left out. The gain bench settles about twice as slowly
  (design review, findings from the gain bench).
* The area is the sum of the framed primitives' boxes before the block is placed.

The sizing holds three bounds and fails when one is broken: the IF common mode within
0.05 to 0.20 V and VG at most VDD - 0.1 V at every point for both load values, and at
least 4 kT/q of VDS at ss_cold on the quad, the replica and the IBIAS source.

VG starts of the benches
------------------------

Every bench starts VG from the column "VG = IBIAS pin" below, for its corner and LO
amplitude. `rxbuild size --starts benches/vg_start.tsv` writes that table together with
IBIAS and a line naming the candidate, and a test of the qpmixer crate fails when the
committed table names another candidate. The gain bench settles 8 to 12 mV above these
values (0.1164 V against 0.1065 V at tt and 0.40 V), from the VG ripple that the quad's
gates put on VG at twice the LO frequency.

The tables below are the output of `rxbuild size --starts benches/vg_start.tsv` for the
sizes above, as printed. The run solves 15 decks in 62 s of CPU, 17 s on four cores.

| part | size |
|---|---|
| quad device | 7.35 um x 40 fingers = 294 um, L = 0.25 um |
| replica device | 6.125 um x 8 fingers = 49 um, L = 0.25 um |
| load side | 4 xhigh_po units of 5.73/25 um in parallel |
| IBIAS | 20.0 uA |
| VG decoupling | 2 + 2 units of 20 fingers 11/0.9 um, 2.54 pF by hand |
| area, framed primitives | 6731 um2 |

Resistance at temperature:

| corner | LO a side (V) | VG = IBIAS pin (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | 2 gm_avg / g1 | offset 3 sigma, from gm(t) (mV) | replica 3 sigma loss (dB) | quad edge VDS (mV) | replica edge VDS (mV) | VG time constant (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 0.164 | 2200 | 0.137 | 259.3 | 39.01 | 14.21 | 13.22 | 10.0 | 1.07 | 9.6 | 0.38 | 393 | 418 | 7.08 |
| tt | 0.4 | 0.107 | 2200 | 0.131 | 264.3 | 38.58 | 14.30 | 13.33 | 10.1 | 1.06 | 9.6 | 0.38 | 435 | 410 | 6.96 |
| tt | 0.45 | 0.048 | 2200 | 0.126 | 269.2 | 38.06 | 14.35 | 13.41 | 10.3 | 1.05 | 9.7 | 0.37 | 477 | 403 | 6.75 |
| ss_cold | 0.35 | 0.220 | 2854 | 0.077 | 246.1 | 44.50 | 17.12 | 15.77 | 13.8 | 1.06 | 12.7 | 0.38 | 343 | 485 | 6.50 |
| ss_cold | 0.4 | 0.162 | 2854 | 0.069 | 251.7 | 44.01 | 17.24 | 15.92 | 14.1 | 1.05 | 12.8 | 0.37 | 384 | 477 | 6.39 |
| ss_cold | 0.45 | 0.103 | 2854 | 0.062 | 257.2 | 43.43 | 17.32 | 16.05 | 14.4 | 1.05 | 13.0 | 0.37 | 426 | 465 | 6.17 |
| ff_hot | 0.35 | 0.103 | 1636 | 0.195 | 271.1 | 33.36 | 10.70 | 10.00 | 6.7 | 1.08 | 6.7 | 0.37 | 436 | 344 | 7.91 |
| ff_hot | 0.4 | 0.046 | 1636 | 0.191 | 275.4 | 33.04 | 10.76 | 10.08 | 6.8 | 1.07 | 6.7 | 0.36 | 481 | 336 | 7.78 |
| ff_hot | 0.45 | -0.011 | 1636 | 0.188 | 279.5 | 32.60 | 10.78 | 10.13 | 6.8 | 1.06 | 6.7 | 0.36 | 524 | 328 | 7.59 |
| sf | 0.35 | 0.120 | 2200 | 0.134 | 261.9 | 38.94 | 14.29 | 13.29 | 10.1 | 1.07 | 9.6 | 0.38 | 390 | 376 | 7.14 |
| sf | 0.4 | 0.063 | 2200 | 0.128 | 266.9 | 38.52 | 14.37 | 13.40 | 10.2 | 1.06 | 9.7 | 0.37 | 431 | 368 | 7.05 |
| sf | 0.45 | 0.005 | 2200 | 0.123 | 271.8 | 37.99 | 14.42 | 13.48 | 10.4 | 1.05 | 9.8 | 0.37 | 476 | 357 | 6.87 |
| fs | 0.35 | 0.207 | 2200 | 0.139 | 256.9 | 39.06 | 14.13 | 13.15 | 9.9 | 1.07 | 9.5 | 0.38 | 395 | 463 | 7.01 |
| fs | 0.4 | 0.150 | 2200 | 0.134 | 261.8 | 38.64 | 14.22 | 13.26 | 10.1 | 1.06 | 9.6 | 0.38 | 439 | 455 | 6.86 |
| fs | 0.45 | 0.092 | 2200 | 0.129 | 266.7 | 38.12 | 14.27 | 13.34 | 10.2 | 1.05 | 9.6 | 0.37 | 481 | 444 | 6.63 |

Resistance as ngspice 45 gives it (what the benches see):

| corner | LO a side (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | quad edge VDS (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 2211 | 0.136 | 259.2 | 39.01 | 14.25 | 13.25 | 10.0 | 391 |
| tt | 0.4 | 2211 | 0.130 | 264.2 | 38.59 | 14.34 | 13.37 | 10.2 | 433 |
| tt | 0.45 | 2211 | 0.125 | 269.1 | 38.06 | 14.39 | 13.45 | 10.3 | 475 |
| ss_cold | 0.35 | 2542 | 0.109 | 249.3 | 44.40 | 16.22 | 15.03 | 12.5 | 374 |
| ss_cold | 0.4 | 2542 | 0.101 | 254.8 | 43.92 | 16.33 | 15.17 | 12.7 | 416 |
| ss_cold | 0.45 | 2542 | 0.095 | 260.3 | 43.33 | 16.41 | 15.28 | 12.9 | 459 |
| ff_hot | 0.35 | 1879 | 0.167 | 268.5 | 33.41 | 11.82 | 11.01 | 7.6 | 408 |
| ff_hot | 0.4 | 1879 | 0.162 | 272.8 | 33.08 | 11.89 | 11.11 | 7.7 | 452 |
| ff_hot | 0.45 | 1879 | 0.159 | 277.0 | 32.65 | 11.91 | 11.15 | 7.8 | 495 |
| sf | 0.35 | 2211 | 0.133 | 261.8 | 38.95 | 14.33 | 13.32 | 10.1 | 389 |
| sf | 0.4 | 2211 | 0.127 | 266.8 | 38.52 | 14.41 | 13.44 | 10.3 | 430 |
| sf | 0.45 | 2211 | 0.122 | 271.7 | 37.99 | 14.46 | 13.52 | 10.4 | 474 |
| fs | 0.35 | 2211 | 0.138 | 256.8 | 39.06 | 14.17 | 13.18 | 9.9 | 394 |
| fs | 0.4 | 2211 | 0.133 | 261.7 | 38.64 | 14.26 | 13.30 | 10.1 | 438 |
| fs | 0.45 | 2211 | 0.127 | 266.5 | 38.12 | 14.31 | 13.38 | 10.2 | 479 |

Worst points:

| figure | value | at |
|---|---|---|
| least gain at temperature | 10.001 dB | ff_hot at 0.35 V |
| least gain, simulated | 11.013 dB | ff_hot at 0.35 V |
| greatest gain at temperature | 16.046 dB | ss_cold at 0.45 V |
| greatest offset, 3 sigma, budget | 14.371 mV | ss_cold at 0.45 V |
| greatest offset, 3 sigma, from gm(t) | 12.969 mV | ss_cold at 0.45 V |
| greatest supply current | 279.486 uA | ff_hot at 0.45 V |
| greatest VG | 0.220 V | ss_cold at 0.35 V |

VG starts written to benches/vg_start.tsv

Bounds held: IF common mode 0.05 to 0.2 V and VG at most VDD - 0.1 V at every point, 4 kT/q of VDS on every path at ss_cold.

Check against a one-tone run and the gain bench
-----------------------------------------------

`rxbuild check-gain` solves tt at 0.40 V of LO and then runs the quad with ideal loads
of the simulated resistance, its gates at the solved VG with a differential tone of 1 mV
a side at LO + 10 MHz, and its LO nodes drawn as in the sizing, for 5 ns of lead-in and
one 100 ns IF period. The gain is the IF bin of a coherent DFT, and the run's g1 is that
gain over R_L || 1 / (2 gds_avg). It then runs the gain bench (benches/gain.sp) on the
block's schematic, once with its own tones and once with the tones at 30, 150 and 240 MHz
so that the IF pole falls between them. The hand pole is R_L || 1 / (2 gds_avg) against
the IF node's capacitance, read from the imaginary part of the node's admittance at
1 MHz at the operating point (the node's two quad devices and its load side), and the
bench's 200 fF. It gave, in `make test`:

| figure | sizing | one-tone run | difference | bound |
|---|---|---|---|---|
| gain G | 4.6601 | 4.6857 | +0.55% | 10% |
| g1/I_avg (/V) | 38.5877 | 38.4722 | -0.30% | 10% |
| device current (uA) | 61.0543 | 61.5743 | +0.85% | 3% |
| IF common mode (V) | 0.1300 | 0.1277 | -2.3 mV | 8.1 mV |

| figure | bench | reference | difference | bound | result |
|---|---|---|---|---|---|
| gain (dB), sizing with output conductance | 13.298 | 13.368 | -0.07 dB | 1 dB | pass |
| gain (dB), budget formula | 13.298 | 14.335 | -1.04 dB | 1 dB | miss |
| IF bandwidth (MHz), scaled tones against the hand pole | 127.622 | 141.404 | -9.7% | 20% | pass |

The IF node holds 369 fF of quad drains and load at the operating point besides the
bench's 200 fF, and R_L || 1 / (2 gds_avg) is 1978 ohm. The budget's bare formula misses
the bench by 1.037 dB, past the 1 dB of the check, for the reason of sizing finding 1. The
miss stands in signoff/pending as check:miss:gain.budget_formula, and `rxbuild check-gain`
fails if that row goes while the miss stays, or if the figure moves from the row's by more
than 0.05 dB. A miss of the other two rows would need a row of its own.

Device relations
----------------

Each flavour is fitted on one finger at the width and length that the library draws
(nfet_01v8_lvt 6.25/0.25 um, nfet_03v3_nvt 5/0.5 um, pfet_01v8_lvt 2/0.35 um) with VDS of
0.4 V, in the on sense of each polarity.

* n comes from two weak-inversion points 50 mV apart, 0.25 and 0.20 V under the
  operating-point VTH, and sigma from the lower point at VDS of 0.1 and 0.4 V, both by
  equation 2.4 with the DIBL term on VDS.
* I_S is the drain current where gm/ID has fallen to (1 - 1/e) of 1/(n UT), which is
  IC = 1 in equation 2.3. mu Cox follows from equation 2.1, and VT0 from the gate voltage
  at that point. k_fit of equation 2.2 is folded into mu Cox.
* gm/ID = (1 - exp(-sqrt(IC))) / (n UT sqrt(IC)), the derivative of equation 2.3.
* The threshold shift is gamma (sqrt(phi - VBS) - sqrt(phi)) with phi = 0.7 V for every
  flavour, and gamma from the operating-point VTH at VBS = 0 and 0.3 V.

`rxbuild fit tests/cases/sizing/ekv_fit.tsv` writes the table of all five corners in
about 1 s, and `make test` runs it again and compares the result with the committed table.
`rxbuild check-fit tests/cases/sizing/ekv_fit.tsv` holds
the predictions at tt on two fingers, so the width scaling of equation 2.1 is tested too.
Each gm/ID point holds the drain current at IC times I_S with a current-controlled loop on
the gate. The bounds are 10% on gm/ID and 5 mV on the shift. The IC = 1 point sits where
I_S was fitted, so it tests the scaling and the loop rather than the shape of the curve.

| flavour | figure | point | predicted | simulated | error | result |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | gm_id | 0.1 | 23.00 /V | 22.93 /V | +0.3% | pass |
| nfet_01v8_lvt | gm_id | 1 | 16.96 /V | 16.96 /V | -0.0% | pass |
| nfet_01v8_lvt | gm_id | 10 | 8.13 /V | 5.72 /V | +42.1% | miss |
| nfet_01v8_lvt | vth_shift | -0.2 | +37.3 mV | +35.7 mV | +1.6 mV | pass |
| nfet_01v8_lvt | vth_shift | 0 | +0.0 mV | +0.0 mV | +0.0 mV | pass |
| nfet_01v8_lvt | vth_shift | 0.2 | -43.1 mV | -42.7 mV | -0.4 mV | pass |
| nfet_01v8_lvt | vth_shift | 0.4 | -96.2 mV | -96.3 mV | +0.1 mV | pass |
| nfet_03v3_nvt | gm_id | 0.1 | 21.35 /V | 21.93 /V | -2.7% | pass |
| nfet_03v3_nvt | gm_id | 1 | 15.74 /V | 15.74 /V | -0.0% | pass |
| nfet_03v3_nvt | gm_id | 10 | 7.54 /V | 6.65 /V | +13.4% | miss |
| nfet_03v3_nvt | vth_shift | -0.2 | +16.9 mV | +17.5 mV | -0.6 mV | pass |
| nfet_03v3_nvt | vth_shift | 0 | +0.0 mV | +0.0 mV | +0.0 mV | pass |
| nfet_03v3_nvt | vth_shift | 0.2 | -19.5 mV | -19.8 mV | +0.2 mV | pass |
| nfet_03v3_nvt | vth_shift | 0.4 | -43.6 mV | -43.0 mV | -0.6 mV | pass |
| pfet_01v8_lvt | gm_id | 0.1 | 18.51 /V | 18.50 /V | +0.1% | pass |
| pfet_01v8_lvt | gm_id | 1 | 13.65 /V | 13.65 /V | -0.0% | pass |
| pfet_01v8_lvt | gm_id | 10 | 6.54 /V | 6.93 /V | -5.6% | pass |
| pfet_01v8_lvt | vth_shift | -0.2 | +44.8 mV | +45.7 mV | -0.9 mV | pass |
| pfet_01v8_lvt | vth_shift | 0 | +0.0 mV | +0.0 mV | +0.0 mV | pass |
| pfet_01v8_lvt | vth_shift | 0.2 | -51.8 mV | -52.2 mV | +0.3 mV | pass |
| pfet_01v8_lvt | vth_shift | 0.4 | -115.6 mV | -114.4 mV | -1.2 mV | pass |

Two cases miss and stay in, each with its row in signoff/pending
(check:miss:fit.nfet_01v8_lvt.gm_id.10 at 42.09% and check:miss:fit.nfet_03v3_nvt.gm_id.10
at 13.45%, against 10%); a miss is held to its row within 1 percentage point, and a shift
miss would be within 0.5 mV. The design review's fifth review, row 27, gives the analysis and
what mending would take. At
IC = 10 the lvt device sits at VGS near 0.83 V and its gm/ID is 30% under equation 2.3,
and the native's is 12% under. The equation has no term for velocity saturation, mobility
degradation or series resistance. The block sizing does not use these relations, since it
runs the kit's device directly.

Input resistance against duty cycle
-----------------------------------

The thesis computes the quad's input resistance from a pulse approximation of its source
conductance (Section 4.3.3, equations 4.4 and 4.5) and compares it with a periodic
steady-state simulation over the duty cycle D (Figure 4.7). Rin is the resistance that one
LO side sees into the quad's sources, so the VCO tank sees 2 Rin. `make study`
(`rxbuild study-rin`) repeats the comparison on our quad at six LO amplitudes (0.20 to
0.45 V a side) and nine duty cycles (0.20 to 0.60) on the schematic and on the merged
extraction, at tt, ss_cold and ff_hot, and writes doc/rin_duty.md with its plot.
`rxbuild check-rin` in `make test` is its short form.

The study bench:

* The block's netlist with the replica taken out, so that the LO port sees the quad, its
  dummies and its wiring alone: the Xreplica line of the schematic, and the two devices of
  the extraction whose gate and drain or source are on VG. The decoupling pair stays, on
  the ideal VG.
* An ideal VG on RFP, RFN and VG, which may exceed VDD. VG is set for each LO amplitude
  from the body-bias law so that D is at least its aimed value, rounded up to the next mV.
* An ideal sine LO on each side, with no port resistance.
* The block's xhigh_po loads returned to an ideal supply. A first run holds the IF nodes at
  0.13 V through 1 mohm, with the supply there too, and gives the current that the quad
  draws at that voltage. The supply is then 0.13 V plus the drop at which one load side
  carries half that current, from six fixed-point steps on operating points of a copy of
  the load side. It reaches 46 V at D = 0.6 and 0.40 V of LO, where a quad device carries
  47 mA at its peak.
* 1 nF on each IF node, starting at 0.13 V. Without it the IF nodes swing by about 1 V in
  every LO period at D of 0.4 and above, and the devices conduct both ways (design review,
  findings from the input-resistance study, row 1).

D is the share of the LO period in which VG - V_LO(t) exceeds VTH, with VTH taken at the
forward body bias -V_LO(t) of that moment from the fitted law of the committed fit table.
With s = sin(wt) the device conducts while VG - A s - VTH(-A s) > 0, which falls as s rises,
so D = 1/2 + arcsin(s*)/pi at the root s*. A point that never reaches VTH has D = 0 and no
computed resistance.

The computed resistance is equation 4.5, R_src,max / (2 D sin(pi D)/(pi D)), with
equation 4.4 read as R_src = ((1/gm) || R_L + r_o) / (1 + gm r_o). gm and r_o are those of
one quad device at an operating point at the peak of its conduction: gate at VG, source at
-A, body at VSS and drain at the point's mean IF voltage. R_L is the small-signal resistance
of one load side at the point's drop. The quad's body sits at VSS while its source swings,
so the transconductance seen from the source is gm + gmb, as in a common-gate stage whose
body is held. Equation 4.4 is therefore evaluated twice, with gm + gmb and with gm alone as
the thesis writes it, and both readings are held to the simulation (design review, review
of the study bench).

The simulated resistance is the small-signal quantity that equation 4.5 computes (design
review, fifth review, row 24). A 1 mV tone at 2.44 GHz, one window cycle above the LO, is
added to LOP, and the window holds 60 LO periods after 12 of lead-in. Two runs with the tone
of either sign are taken, and the admittance is the difference of their current bins over
the difference of their voltage bins, from rxmeas's coherent DFT on the simulator's own time
points, so that what the LO puts in the tone's bin cancels. Rin is 1/Re of that admittance.
The imaginary part is printed as a port capacitance, and the ratio of the LO fundamentals,
a large-signal describing function, is printed beside it for information.

A point counts when D is at least 0.4, its mean IF voltage in the window is within 5 mV of
0.13 V, and every quad device conducts from IF to LO throughout: its least IF-to-LO current
over the window stays above minus 1% of its peak. BSIM4 gives the channel current positive
in either mode, so the direction is taken from the sign of V_IF - V_LO. Equation 4.5 must
then agree with the simulation within 20% in each reading. Fewer than three counted points
in a column fails the study, and a counted point past 20% is a miss held to its row of
signoff/pending. Points under D = 0.4 are reported as they come.

The method is held to a second computation in every short-form run, each within 1%: a
50 ohm resistor with 1 pF in place of the quad must read 50 ohm, a describing function of
50 ohm and 1 pF, and the quad with LOP held at -0.20 V, LON at +0.20 V and VG at 0.40 V must
give the conductance and susceptance of an .ac run of the same circuit. `rxbuild check-rin`
gave at e5ed829, and again in CI at c0ba499:

| case | figure | study's method | reference | difference |
|---|---|---|---|---|
| resistor | Rin (ohm) | 50.00000 | 50.00000 | -0.000% |
| resistor | describing function (ohm) | 50.00000 | 50.00000 | +0.000% |
| resistor | port C (pF) | 1.00031 | 1.00000 | +0.031% |
| held bias | conductance (mS), against .ac | 55.39406 | 55.39341 | +0.001% |
| held bias | susceptance (mS), against .ac | 12.44927 | 12.44363 | +0.045% |

The short form runs the method check and then 0.40 V of LO at D of 0.30, 0.40, 0.45, 0.50,
0.55 and 0.60 on both columns, in 31 s on eight cores (3.1 min of CPU). `rxbuild check-rin`
gave at e5ed829, for the schematic (the extraction is within 0.6% of it at every point):

| D | VG (V) | IF (V) | Rin simulated (ohm) | Rin, gm + gmb (ohm) | difference | Rin, gm alone (ohm) | difference | reverse share |
|---|---|---|---|---|---|---|---|---|
| 0.300 | 0.282 | 0.1301 | 32.92 | 24.93 | -24.3% | 30.44 | -7.5% | 0.0000 |
| 0.400 | 0.419 | 0.1301 | 17.16 | 15.35 | -10.5% | 18.69 | +8.9% | 0.0000 |
| 0.450 | 0.493 | 0.1302 | 13.71 | 13.56 | -1.1% | 16.46 | +20.0% | 0.0001 |
| 0.501 | 0.569 | 0.1302 | 11.40 | 12.58 | +10.3% | 15.23 | +33.6% | 0.0003 |
| 0.550 | 0.643 | 0.1301 | 9.80 | 12.19 | +24.4% | 14.72 | +50.1% | 0.0017 |
| 0.600 | 0.716 | 0.1289 | 8.58 | 12.28 | +43.1% | 14.79 | +72.4% | 0.0080 |

Every point from D = 0.4 counts. With gm + gmb the points from 0.40 to 0.50 hold 20% and
those at 0.55 and 0.60 miss. With gm alone only D = 0.40 holds, and 0.45 misses by 0.04
points. Each miss stands in signoff/pending, a row for each column. Equation 4.5's pulse
factor pi / (2 sin(pi D)) is least at D = 0.5 and rises after it, while the simulated
conductance keeps growing with VG, and gm alone leaves out gmb, a fifth of gm at the peak
(design review, findings from the input-resistance study, row 2).

The full study (doc/rin_duty.md, `make study` at e5ed829, 750 s on six workers and 73 min
of CPU)
counts 27 to 30 points in each column at each corner. With gm + gmb, 18 to 22 of them hold
20%, and the worst is +42% to +44% at D = 0.6 at every corner. With gm alone, 8 to 14 hold,
and the worst is +68% to +75%. The extraction's differences are within 2.8 points of the
schematic's. Under D = 0.4, where the thesis found its pulse approximation poor, equation 4.5
with gm + gmb reads up to 28% low at tt, and gm alone up to 22% away. Our quad's
simulated Rin at D = 0.3 is 30 to 59 ohm at tt over the six amplitudes (24 to 44 ohm at
ss_cold and 41 to 90 ohm at ff_hot), against the 350 ohm that the thesis quotes for its own
quad at D = 30% (Section 4.3.4). Each of our quad devices is 294 um wide and carries about
7 mA at its peak at D = 0.3 and 0.40 V of LO.
