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
| quad device | 48 fingers of 6.25/0.25 um, 300 um wide, WL = 75 um2 |
| replica device | 8 fingers of 6.25/0.25 um, 50 um wide, WL = 12.5 um2 |
| load side | four xhigh_po units of 5.73/25 um in parallel, 2.2 kohm at tt |
| IBIAS | 20.5 uA |
| VG decoupling | native MOS-capacitor pair, 4 + 4 units of 13 fingers of 10/0.9 um, 3.0 pF by hand, both sides on VG |

The quad is sized for matching at the corner of highest gain, which is ss_cold. The
load drop is set by the IF common-mode window, 0.05 to 0.20 V. The drop rises by about
two thirds from ff_hot to ss_cold, because the quad current is nearly constant while the
load's resistance follows the xhigh_po temperature coefficient, so the window leaves little
room. The replica is large enough that its 3-sigma mismatch costs under 0.5 dB of gain.
IBIAS then follows from the replica's width ratio and the quad current.

At these sizes the gain lies between 10.2 dB (ff_hot, 0.35 V of LO) and 16.1 dB
(ss_cold, 0.45 V), the supply current between 251 and 288 uA, VG between -0.02 and
0.21 V, and the 3-sigma offset reaches 14.5 mV at ss_cold by the budget's formula.
The 14 mV offset target is missed there by 0.5 mV, while the 20 mV limit holds.
The gain spread of 6 dB between ff_hot and ss_cold comes from g1/I_avg, which scales
with 1/T (about 2.5 dB), and from the load drop, which follows the resistor's temperature
coefficient (about 4 dB). A bias
current that rises with temperature would narrow it, and is left to the bias generator.

Block figures
-------------

For each corner and LO amplitude a single deck finds VG where the mean current of the two
replica devices over one LO period equals IBIAS, then the IF voltage where the load drop
meets the mean current of a quad device, each by 30 bisections on one-period transients.
The final period of each solve is written out, and the code takes the quad's mean current,
the fundamental of gm(t) and the mean gds from it.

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
  gm(t) in place of 1.07 and the load term as sqrt(2) V_RL sigma_R/R.
* The replica loss is the gain lost when VG sits 3 sigma_VT / sqrt(2) of a replica device low.
* A path's edge VDS is the least drain-source voltage while the device carries at least
  a tenth of its peak current. The VG time constant is C_VG over d(IBIAS)/dVG.
* The area is the sum of the framed primitives' boxes before the block is placed.

The sizing holds three bounds and fails when one is broken: the IF common mode within
0.05 to 0.20 V and VG at most VDD - 0.1 V at every point for both load values, and at
least 4 kT/q of VDS at ss_cold on the quad, the replica and the IBIAS source.

The tables below are the output of `rxbuild size` for the sizes above, as printed. The
run solves 15 decks in 144 s of CPU, 21 s on eight cores.

| part | size |
|---|---|
| quad device | 6.25 um x 48 fingers = 300 um, L = 0.25 um |
| replica device | 6.25 um x 8 fingers = 50 um, L = 0.25 um |
| load side | 4 xhigh_po units of 5.73/25 um in parallel |
| IBIAS | 20.5 uA |
| VG decoupling | 4 + 4 units of 13 fingers 10/0.9 um, 3.00 pF by hand |
| area, framed primitives | 8383 um2 |

With the load's resistance at the corner's temperature:

| corner | LO a side (V) | VG = IBIAS pin (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | offset 3 sigma, budget (mV) | 2 gm_avg / g1 | offset 3 sigma, from gm(t) (mV) | replica 3 sigma loss (dB) | quad edge VDS (mV) | replica edge VDS (mV) | VG time constant (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 0.153 | 2200 | 0.132 | 264.1 | 38.91 | 14.34 | 13.33 | 10.1 | 1.06 | 9.6 | 0.42 | 398 | 419 | 6.91 |
| tt | 0.4 | 0.095 | 2200 | 0.126 | 269.9 | 38.42 | 14.44 | 13.46 | 10.2 | 1.05 | 9.6 | 0.42 | 442 | 411 | 7.02 |
| tt | 0.45 | 0.035 | 2200 | 0.119 | 275.6 | 37.84 | 14.50 | 13.54 | 10.4 | 1.05 | 9.7 | 0.41 | 483 | 399 | 7.15 |
| ss_cold | 0.35 | 0.209 | 2854 | 0.072 | 250.6 | 44.27 | 17.23 | 15.86 | 13.9 | 1.05 | 12.6 | 0.42 | 348 | 486 | 6.18 |
| ss_cold | 0.4 | 0.150 | 2854 | 0.063 | 256.7 | 43.72 | 17.35 | 16.01 | 14.2 | 1.05 | 12.8 | 0.42 | 390 | 477 | 6.27 |
| ss_cold | 0.45 | 0.089 | 2854 | 0.054 | 262.6 | 43.07 | 17.43 | 16.14 | 14.5 | 1.04 | 12.9 | 0.42 | 431 | 466 | 6.37 |
| ff_hot | 0.35 | 0.093 | 1636 | 0.190 | 277.0 | 33.34 | 10.88 | 10.16 | 6.8 | 1.07 | 6.7 | 0.40 | 441 | 348 | 7.91 |
| ff_hot | 0.4 | 0.035 | 1636 | 0.186 | 282.5 | 32.96 | 10.96 | 10.26 | 6.9 | 1.06 | 6.8 | 0.40 | 486 | 339 | 8.05 |
| ff_hot | 0.45 | -0.023 | 1636 | 0.181 | 287.8 | 32.46 | 11.01 | 10.32 | 7.0 | 1.06 | 6.8 | 0.39 | 532 | 328 | 8.19 |
| sf | 0.35 | 0.110 | 2200 | 0.127 | 268.5 | 38.83 | 14.48 | 13.45 | 10.2 | 1.06 | 9.7 | 0.42 | 393 | 376 | 6.90 |
| sf | 0.4 | 0.052 | 2200 | 0.121 | 274.3 | 38.34 | 14.57 | 13.57 | 10.4 | 1.05 | 9.8 | 0.41 | 437 | 368 | 7.01 |
| sf | 0.45 | -0.008 | 2200 | 0.115 | 280.0 | 37.75 | 14.63 | 13.66 | 10.5 | 1.05 | 9.8 | 0.41 | 479 | 356 | 7.14 |
| fs | 0.35 | 0.196 | 2200 | 0.137 | 260.0 | 38.98 | 14.21 | 13.21 | 9.9 | 1.06 | 9.4 | 0.42 | 403 | 463 | 6.92 |
| fs | 0.4 | 0.138 | 2200 | 0.130 | 265.7 | 38.50 | 14.31 | 13.34 | 10.1 | 1.05 | 9.5 | 0.42 | 446 | 454 | 7.03 |
| fs | 0.45 | 0.078 | 2200 | 0.124 | 271.3 | 37.91 | 14.37 | 13.43 | 10.2 | 1.05 | 9.6 | 0.41 | 488 | 442 | 7.16 |

With the load's resistance as ngspice 45 gives it, which is what the benches see:

| corner | LO a side (V) | R_L (ohm) | IF CM (V) | supply (uA) | g1/I_avg (/V) | G, budget formula (dB) | G (dB) | quad edge VDS (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.35 | 2211 | 0.131 | 264.0 | 38.91 | 14.38 | 13.36 | 397 |
| tt | 0.4 | 2211 | 0.124 | 269.8 | 38.43 | 14.48 | 13.49 | 440 |
| tt | 0.45 | 2211 | 0.118 | 275.4 | 37.84 | 14.54 | 13.58 | 482 |
| ss_cold | 0.35 | 2542 | 0.103 | 254.3 | 44.17 | 16.34 | 15.13 | 379 |
| ss_cold | 0.4 | 2542 | 0.095 | 260.4 | 43.61 | 16.45 | 15.28 | 422 |
| ss_cold | 0.45 | 2542 | 0.088 | 266.3 | 42.96 | 16.54 | 15.39 | 464 |
| ff_hot | 0.35 | 1879 | 0.162 | 274.0 | 33.39 | 11.99 | 11.16 | 413 |
| ff_hot | 0.4 | 1879 | 0.157 | 279.5 | 33.01 | 12.08 | 11.27 | 457 |
| ff_hot | 0.45 | 1879 | 0.152 | 284.9 | 32.51 | 12.12 | 11.34 | 503 |
| sf | 0.35 | 2211 | 0.126 | 268.3 | 38.83 | 14.52 | 13.48 | 392 |
| sf | 0.4 | 2211 | 0.120 | 274.1 | 38.34 | 14.61 | 13.61 | 436 |
| sf | 0.45 | 2211 | 0.113 | 279.9 | 37.75 | 14.67 | 13.69 | 477 |
| fs | 0.35 | 2211 | 0.135 | 259.9 | 38.98 | 14.25 | 13.25 | 402 |
| fs | 0.4 | 2211 | 0.129 | 265.6 | 38.50 | 14.35 | 13.37 | 445 |
| fs | 0.45 | 2211 | 0.123 | 271.2 | 37.91 | 14.41 | 13.46 | 487 |

Worst points:

| figure | value | at |
|---|---|---|
| least gain at temperature | 10.159 dB | ff_hot at 0.35 V |
| least gain, simulated | 11.157 dB | ff_hot at 0.35 V |
| greatest gain at temperature | 16.136 dB | ss_cold at 0.45 V |
| greatest offset, 3 sigma, budget | 14.459 mV | ss_cold at 0.45 V |
| greatest offset, 3 sigma, from gm(t) | 12.920 mV | ss_cold at 0.45 V |
| greatest supply current | 287.837 uA | ff_hot at 0.45 V |
| greatest VG | 0.209 V | ss_cold at 0.35 V |

Check against a one-tone run
----------------------------

`rxbuild check-gain` solves tt at 0.40 V of LO and then runs the bare quad with ideal
loads of the simulated resistance, its gates at the solved VG with a differential tone of
1 mV a side at LO + 10 MHz, for 5 ns of lead-in and one 100 ns IF period. The gain is the
IF bin of a coherent DFT, and the run's g1 is that gain over R_L || 1 / (2 gds_avg). It
gave, in `make test`:

| figure | sizing | one-tone run | difference | bound |
|---|---|---|---|---|
| gain G | 4.7255 | 4.7950 | +1.47% | 10% |
| g1/I_avg (/V) | 38.4277 | 38.4059 | -0.06% | 10% |
| device current (uA) | 62.3160 | 63.2687 | +1.53% | 3% |
| IF common mode (V) | 0.1244 | 0.1202 | -4.2 mV | 8.3 mV |

The bounds are 10% on the gain and on g1/I_avg, 3% on the device current, and 3% of the
load drop on the IF common mode.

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
