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
| quad device | 24 fingers of 12.25/0.25 um, 294 um wide, WL = 73.5 um2 |
| replica device | 8 fingers of 6.125/0.25 um, 49 um wide, WL = 12.25 um2 |
| load side | four xhigh_po units of 5.73/25 um in parallel, 2.2 kohm at tt |
| IBIAS | 20.0 uA |
| VG decoupling | native MOS-capacitor pair in one ABBA row, 2 + 2 units of 11 fingers of 26/0.9 um, both sides on VG; 3.3 pF by hand, 2.1 pF simulated at tt |

The quad is sized for matching at the corner of highest gain, which is ss_cold. Its
fingers are as wide as the deep n-well tub allows, to keep the extracted netlist small.
The tub holds every n-diffusion within 15 um of its body ring (LU.2.1), measured from
each diffusion shape to the nearest side of the ring, and two rows of 12.25 um fingers
reach 14.77 um. The replica's fingers are half as wide, because a unit of two 12.25 um
fingers is too narrow for the pair's three met3 stubs. The decoupling units are wide
fingers in one row for the same reason as the quad's, and the native device is short of
strong inversion at VG of 0 to 0.2 V, so its simulated capacitance is 64% of the hand
value.

The load drop is set by the IF common-mode window, 0.05 to 0.20 V. The drop rises by
about two thirds from ff_hot to ss_cold, because the quad current is nearly constant
while the load's resistance follows the xhigh_po temperature coefficient, so the window
leaves little room. The replica is large enough that its 3-sigma mismatch costs under
0.5 dB of gain. IBIAS then follows from the replica's width ratio and the quad current.

At these sizes the gain lies between 10.0 dB (ff_hot, 0.35 V of LO) and 16.2 dB
(ss_cold, 0.45 V) with the load's temperature coefficient, the supply current between
251 and 279 uA, VG between -0.01 and 0.22 V, and the 3-sigma offset reaches 14.7 mV at
ss_cold by the budget's formula. The 14 mV offset target is missed there by 0.7 mV,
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

* One LO node is drawn as the block has it: the LO source behind the port's 10 ohm, one
  replica device, the node's two quad devices and the quad's two dummies, with the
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
  40 samples at tt, ss_cold and ff_hot give 10.39, 12.81 and 8.02 mV, within 4% of the
  formula at the resistance that the benches see (`make check-offset` after a sign-off run).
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
committed table names another candidate. The gain bench settles 6 to 10 mV above these
values (0.1152 V against 0.1068 V at tt and 0.40 V), from the VG ripple that the quad's
gates put on VG at twice the LO frequency.

The tables below are the output of `rxbuild size --starts benches/vg_start.tsv` for the
sizes above, as printed. The run solves 15 decks in 147 s of CPU, 24 s on eight cores.

| part | size |
|---|---|
| quad device | 12.25 um x 24 fingers = 294 um, L = 0.25 um |
| replica device | 6.125 um x 8 fingers = 49 um, L = 0.25 um |
| load side | 4 xhigh_po units of 5.73/25 um in parallel |
| IBIAS | 20.0 uA |
| VG decoupling | 2 + 2 units of 11 fingers 26/0.9 um, 3.30 pF by hand |
| area, framed primitives | 6855 um2 |

Resistance at temperature:

| corner | LO a side (V) | VG = IBIAS pin (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | 2 gm_avg / g1 | offset 3 sigma, from gm(t) (mV) | replica 3 sigma loss (dB) | quad edge VDS (mV) | replica edge VDS (mV) | VG time constant (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 0.164 | 2200 | 0.134 | 261.7 | 38.99 | 14.29 | 13.29 | 10.1 | 1.07 | 9.6 | 0.38 | 389 | 419 | 8.50 |
| tt | 0.4 | 0.107 | 2200 | 0.129 | 266.8 | 38.56 | 14.38 | 13.40 | 10.2 | 1.06 | 9.7 | 0.37 | 432 | 410 | 8.33 |
| tt | 0.45 | 0.049 | 2200 | 0.123 | 271.7 | 38.04 | 14.43 | 13.48 | 10.4 | 1.05 | 9.8 | 0.37 | 474 | 400 | 8.04 |
| ss_cold | 0.35 | 0.220 | 2854 | 0.070 | 251.2 | 44.43 | 17.30 | 15.91 | 14.1 | 1.06 | 12.9 | 0.37 | 336 | 485 | 7.83 |
| ss_cold | 0.4 | 0.163 | 2854 | 0.062 | 256.9 | 43.94 | 17.42 | 16.07 | 14.4 | 1.05 | 13.1 | 0.37 | 375 | 475 | 7.68 |
| ss_cold | 0.45 | 0.104 | 2854 | 0.054 | 262.5 | 43.36 | 17.50 | 16.19 | 14.7 | 1.05 | 13.2 | 0.36 | 418 | 464 | 7.37 |
| ff_hot | 0.35 | 0.103 | 1636 | 0.195 | 270.9 | 33.36 | 10.69 | 9.99 | 6.7 | 1.08 | 6.7 | 0.37 | 436 | 345 | 9.43 |
| ff_hot | 0.4 | 0.047 | 1636 | 0.191 | 275.2 | 33.04 | 10.76 | 10.08 | 6.8 | 1.07 | 6.7 | 0.36 | 480 | 337 | 9.26 |
| ff_hot | 0.45 | -0.011 | 1636 | 0.188 | 279.4 | 32.60 | 10.78 | 10.12 | 6.8 | 1.06 | 6.7 | 0.36 | 524 | 328 | 9.00 |
| sf | 0.35 | 0.120 | 2200 | 0.135 | 261.3 | 38.96 | 14.27 | 13.27 | 10.1 | 1.07 | 9.6 | 0.38 | 391 | 377 | 8.55 |
| sf | 0.4 | 0.063 | 2200 | 0.129 | 266.5 | 38.53 | 14.36 | 13.39 | 10.2 | 1.06 | 9.7 | 0.37 | 434 | 369 | 8.42 |
| sf | 0.45 | 0.005 | 2200 | 0.123 | 271.4 | 38.01 | 14.41 | 13.47 | 10.3 | 1.05 | 9.7 | 0.37 | 476 | 358 | 8.17 |
| fs | 0.35 | 0.208 | 2200 | 0.134 | 262.1 | 39.00 | 14.31 | 13.30 | 10.1 | 1.07 | 9.7 | 0.38 | 390 | 464 | 8.41 |
| fs | 0.4 | 0.151 | 2200 | 0.128 | 267.2 | 38.58 | 14.40 | 13.42 | 10.3 | 1.06 | 9.7 | 0.37 | 430 | 453 | 8.22 |
| fs | 0.45 | 0.093 | 2200 | 0.123 | 272.1 | 38.06 | 14.45 | 13.50 | 10.4 | 1.05 | 9.8 | 0.37 | 474 | 444 | 7.90 |

Resistance as ngspice 45 gives it (what the benches see):

| corner | LO a side (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | quad edge VDS (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 2211 | 0.133 | 261.5 | 38.99 | 14.33 | 13.32 | 10.1 | 388 |
| tt | 0.4 | 2211 | 0.127 | 266.6 | 38.57 | 14.42 | 13.44 | 10.3 | 431 |
| tt | 0.45 | 2211 | 0.122 | 271.6 | 38.04 | 14.47 | 13.52 | 10.4 | 473 |
| ss_cold | 0.35 | 2542 | 0.102 | 254.5 | 44.33 | 16.40 | 15.18 | 12.7 | 368 |
| ss_cold | 0.4 | 2542 | 0.095 | 260.2 | 43.85 | 16.51 | 15.32 | 13.0 | 407 |
| ss_cold | 0.45 | 2542 | 0.088 | 265.7 | 43.27 | 16.60 | 15.44 | 13.2 | 448 |
| ff_hot | 0.35 | 1879 | 0.167 | 268.3 | 33.41 | 11.82 | 11.01 | 7.6 | 408 |
| ff_hot | 0.4 | 1879 | 0.163 | 272.7 | 33.09 | 11.88 | 11.10 | 7.7 | 451 |
| ff_hot | 0.45 | 1879 | 0.159 | 276.9 | 32.65 | 11.91 | 11.15 | 7.8 | 495 |
| sf | 0.35 | 2211 | 0.133 | 261.2 | 38.96 | 14.31 | 13.31 | 10.1 | 390 |
| sf | 0.4 | 2211 | 0.128 | 266.3 | 38.54 | 14.40 | 13.43 | 10.3 | 433 |
| sf | 0.45 | 2211 | 0.122 | 271.3 | 38.01 | 14.45 | 13.51 | 10.4 | 475 |
| fs | 0.35 | 2211 | 0.132 | 262.0 | 39.00 | 14.35 | 13.34 | 10.1 | 389 |
| fs | 0.4 | 2211 | 0.127 | 267.1 | 38.59 | 14.44 | 13.45 | 10.3 | 429 |
| fs | 0.45 | 2211 | 0.121 | 272.0 | 38.06 | 14.49 | 13.53 | 10.4 | 472 |

Worst points:

| figure | value | at |
|---|---|---|
| least gain at temperature | 9.994 dB | ff_hot at 0.35 V |
| least gain, simulated | 11.007 dB | ff_hot at 0.35 V |
| greatest gain at temperature | 16.194 dB | ss_cold at 0.45 V |
| greatest offset, 3 sigma, budget | 14.679 mV | ss_cold at 0.45 V |
| greatest offset, 3 sigma, from gm(t) | 13.196 mV | ss_cold at 0.45 V |
| greatest supply current | 279.400 uA | ff_hot at 0.45 V |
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
| gain G | 4.6983 | 4.7237 | +0.54% | 10% |
| g1/I_avg (/V) | 38.5674 | 38.4393 | -0.33% | 10% |
| device current (uA) | 61.6621 | 62.2015 | +0.87% | 3% |
| IF common mode (V) | 0.1273 | 0.1249 | -2.4 mV | 8.2 mV |

| figure | bench | reference | difference | bound | gates |
|---|---|---|---|---|---|
| gain (dB), sizing with output conductance | 13.371 | 13.439 | -0.07 dB | 1 dB | yes |
| gain (dB), budget formula | 13.371 | 14.417 | -1.05 dB | 1 dB | no |
| IF bandwidth (MHz), scaled tones against the hand pole | 127.274 | 141.282 | -9.9% | 20% | yes |

The IF node holds 370 fF of quad drains and load at the operating point besides the
bench's 200 fF, and R_L || 1 / (2 gds_avg) is 1976 ohm. The budget's bare formula misses
the bench by 1.05 dB, past the 1 dB of the check, for the reason of sizing finding 1, so
that row is shown and does not gate.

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
`rxbuild check-fit tests/cases/sizing/ekv_fit.tsv tests/cases/sizing/ekv_misses.txt` holds
the predictions at tt on two fingers, so the width scaling of equation 2.1 is tested too.
Each gm/ID point holds the drain current at IC times I_S with a current-controlled loop on
the gate. The bounds are 10% on gm/ID and 5 mV on the shift. The IC = 1 point sits where
I_S was fitted, so it tests the scaling and the loop rather than the shape of the curve.

| flavour | figure | point | predicted | simulated | error | result |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | gm_id | 0.1 | 23.00 /V | 22.93 /V | +0.3% | pass |
| nfet_01v8_lvt | gm_id | 1 | 16.96 /V | 16.96 /V | -0.0% | pass |
| nfet_01v8_lvt | gm_id | 10 | 8.13 /V | 5.72 /V | +42.1% | listed miss |
| nfet_01v8_lvt | vth_shift | -0.2 | +37.3 mV | +35.7 mV | +1.6 mV | pass |
| nfet_01v8_lvt | vth_shift | 0 | +0.0 mV | +0.0 mV | +0.0 mV | pass |
| nfet_01v8_lvt | vth_shift | 0.2 | -43.1 mV | -42.7 mV | -0.4 mV | pass |
| nfet_01v8_lvt | vth_shift | 0.4 | -96.2 mV | -96.3 mV | +0.1 mV | pass |
| nfet_03v3_nvt | gm_id | 0.1 | 21.35 /V | 21.93 /V | -2.7% | pass |
| nfet_03v3_nvt | gm_id | 1 | 15.74 /V | 15.74 /V | -0.0% | pass |
| nfet_03v3_nvt | gm_id | 10 | 7.54 /V | 6.65 /V | +13.4% | listed miss |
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

Two cases miss and stay in as listed misses (tests/cases/sizing/ekv_misses.txt). At
IC = 10 the lvt device sits at VGS near 0.83 V and its gm/ID is 30% under equation 2.3,
and the native's is 12% under. The equation has no term for velocity saturation, mobility
degradation or series resistance. The block sizing does not use these relations, since it
runs the kit's device directly.
