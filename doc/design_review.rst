Design review
=============

The block is the quasi-passive downconversion mixer of the thesis receiver
(Ultra-Low-Power Wireless Systems for Autonomous Sensor Networks, Section 4.3.3)
in SKY130 at 0.4 V. Four nfet_01v8_lvt devices form a switched-transconductor
quad with the RF on the gates, the LO on the sources and xhigh_po loads to VDD.
The first plan had pFET current-source loads and a common-mode loop on VG. It was
examined by reading and hand calculation against the requirements alone, and the
plan in force is the fixed one, with resistor loads, a replica gate bias and no
common-mode loop.

First review
------------

Every row is open because its covering test or run does not exist yet, or
exists in part, as its status says.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - With the common-mode loop on VG, a quad of half width gets its current
       back through a VG rise of n kT/q ln 2 (22 mV at tt). The gain does not
       move in weak inversion and falls by only 1.2 to 1.8 dB in moderate
       inversion, so an 11 dB design stays above 8 dB at every corner and the
       half_switch_width fault cannot fail conv_gain.
     - high
     - Resistor loads, VG from a replica of one quad unit fed by IBIAS, and no
       loop that senses the quad current.
     - Half-width patch on the schematic at five corners (order of work, step
       3), then the half_switch_width fault entry.
     - closed: signoff's half_switch_width fault fails conv_gain on the
       schematic at ff_hot (5.78 dB). The other four corners stay at or above
       8 dB (findings from the gain bench, row 6); a fault is caught when one
       corner fails, so no row of signoff/pending stands for them.
   * - 2
     - Device ro set the output resistance (15.9 kohm implied by the bandwidth
       line). With g1 of 1.3 to 1.6 mS the gain is 23 to 26 dB, and the -35 and
       -30 dBm IIP3 runs swing 150 to 420 mV on each IF node and clip.
     - high
     - A matched xhigh_po load pair sets the gain, budgeted as
       G = (g1/I_avg) V_RL/2.
     - gain and iip3 benches at five corners, with the peak swing of each IF
       node printed.
     - closed on the schematic: the gain bench gives 11.07 to 15.22 dB at
       five corners. The iip3 bench prints the peak swing of each IF node, 97
       to 139 mV in the -30 dBm run, past the plan's 80 mV because the gain is
       above the plan's 3.5 (findings from the IIP3 and offset benches,
       row 3). IIP3 is -0.42 dBm at worst.
   * - 3
     - A 20/0.35 um pFET load carries 1.75 uA at VSG = 0.4 V at ss_cold, even
       with its n-well forward-biased. 100 uA then needs 1,140 um at the full
       rail and 17,000 um at VSG = 0.3 V once the mirror sink keeps 0.1 V. That
       puts 0.4 to 6.3 pF on each IF node and the bandwidth at 1.5 to 7.6 MHz.
     - high
     - No pFET in the signal path. The sizing code holds 4 kT/q of VDS on every
       current path at ss_cold.
     - Sizing-code test at ss_cold, and bw from the gain bench at five corners.
     - open: ``rxbuild size`` holds 4 kT/q at ss_cold on the quad, the replica
       and the IBIAS source (least 336 mV on the quad, doc/sizing.md), with
       unit tests just inside and past the bound. The gain bench prints
       if_bw_mhz of 16 (no tone falls 3 dB) at every corner, and its tones
       moved to 30, 150 and 240 MHz put the pole at 127 MHz at tt.
       Closed on the schematic.
   * - 4
     - The offset budget had no quad threshold mismatch. The kit's matching
       model (5.456 mV um / sqrt(WL)) gives sigma_VT = 4.45 mV for a 10/0.15 um
       device, and the 3-sigma offset reaches 47 to 62 mV at 11 dB. Rout cancels
       out of the offset at a given gain.
     - high
     - The quad is sized for matching (WL of at least 20 um2 per device), and
       the offset is budgeted as
       3 G sqrt((1.07 sigma_VT)^2 + (V_RL/2 sigma_R/R)^2).
     - 40-sample schematic run at tt, within 20% of the sizing code's estimate.
     - closed on the schematic: the 40 samples give a 3-sigma offset of
       10.39, 12.81 and 8.02 mV at tt, ss_cold and ff_hot, against 10.29,
       12.99 and 7.74 mV by the formula at the resistance that the benches
       see (+1.0%, -1.4% and +3.6%). ``make check-offset`` reads them from
       the sign-off run.
   * - 5
     - An lvt diode needs about 0.54 V for 2 uA at W = 10 um at ss_cold. The
       ideal IBIAS source lifts its pin above the 0.4 V rail and no run fails.
     - medium
     - Every bench prints the IBIAS pin voltage, and a [[goal]] holds it between
       0.1 V and VDD - 0.1 V at every corner.
     - The IBIAS goal at five corners.
     - open: the lower bound cannot hold with the LO-driven replica (finding 4
       of the sizing code). The VG goal holds the upper bound at five corners
       and three LO amplitudes on the schematic, greatest 0.228 V.
   * - 6
     - A native common-mode sense pair with its gates at 0.20 V needs drains
       above 0.39 V at tt and 0.51 V at ff_hot, which is above the rail. In
       triode its gain of 1.4 to 3.4 uses up the common-mode window.
     - high
     - No common-mode loop in the first release. The replica and R_L set the IF
       common mode open-loop, and a [[goal]] bounds it to 0.05 to 0.20 V.
     - The IF common-mode goal, printed by the gain bench at five corners.
     - closed on the schematic: 0.084 to 0.164 V over five corners and three
       LO amplitudes.
   * - 7
     - With about 0.1 pF on VG, the common-mode loop crossed unity at 350 to
       890 MHz against a common-mode pole near 20 MHz, with 1 to 3 degrees of
       margin. Every transient started with the loop at its rail.
     - high
     - The loop is removed (row 6) and VG is decoupled by native MOS capacitors.
       Every bench starts from a settled point and prints the drift of VG and of
       the IF common mode.
     - The drift figures of every bench.
     - open: the gain bench prints both drifts, and the VG drift goal holds
       (greatest 0.026 mV against 0.2 mV). The iip3 and offset benches are
       not built yet.
   * - 8
     - About 100 transient runs of 2 us at 6.5 ps steps, on an extracted netlist
       with one device a finger (290 to 5,500 pFET fingers), take hours on two
       cores against a 60-minute CI limit.
     - high
     - No wide pFETs. Gain, current and bandwidth come from one multi-tone run a
       corner with a 1 us window from a settled state. The cost of an ngspice
       step is measured at the first layout, and 45 of the 60 minutes are
       budgeted.
     - A timed ``.ci/run`` on two cores at the first layout and after each new
       bench.
     - closed at the block's layout: every row runs on the merged extraction
       and ``.ci/run`` took 1,064 s on two cores (doc/ci_budget.md). At the
       first layout a 1 us run on the unmerged quad cost 126 s of CPU
       against the 20 s planned.
   * - 9
     - With the block's own bias at tt, D = 0.4 at a 0.45 V LO needs VG of 0.40
       to 0.42 V, at or above the rail. The duty-cycle study's acceptance set is
       then empty or taken from a collapsed operating point.
     - medium
     - The study has its own bench convention (ideal VG that may exceed VDD,
       fixed loads to VDD, D from the operating-point VTH) and fails with fewer
       than three points at D of 0.4 or more.
     - The short study in ``make test``.
     - open

The forward-biased source junctions are harmless. At ff_hot with a 0.45 V LO the
quad's sources carry about 66 nA/um2 at the trough, a few uA for the whole quad.

Second review
-------------

The second review filed three cases against the fixed plan. Cases 1 and 3 were
probed on a bare quad at tt and 27 C. It has four nfet_01v8_lvt devices at the
plan's size (W = 100 um as 16 fingers of 6.25 um, L = 0.15 um) with the body at
VSS, the sources on an ideal differential 2.4 GHz LO about VSS, the gates at a
fixed VG, and an ideal 2 kohm resistor to VDD and 200 fF to VSS on each IF node.
Both decks use ngspice 45 on one thread and take the kit's combined library
through $PDK_ROOT, which ngspice expands in the .lib line. They are written to
run from the repository root, and each needs under 40 s of CPU.

The first deck finds VG by bisection for a mean current of 110 uA a load at
0.40 V a side and prints 0.1648 V, which the second deck takes as its VG.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 18 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The ideal LO stands for a VCO that swings 800 to 900 mV differential
       (Ultra-Low-Power Wireless Systems for Autonomous Sensor Networks,
       Section 4.3.3), which is 0.40 to 0.45 V a side. Every bench of the plan
       runs at 0.40 V, and VG from a static replica does not follow the amplitude.
       ``ngspice -b benches/probes/qpmixer_lo_amplitude.sp`` gives a supply
       current of 220.1 uA, an IF common mode of 0.180 V and a load drop of
       0.220 V at 0.40 V. At 0.45 V with the same VG it gives 454.4 uA (+106%),
       -0.054 V and 0.454 V. The mean slope of ln(I) is 14.5 /V, inside the
       13 to 15.5 /V that g1/(2 I_avg) predicts. The IF common mode leaves its
       0.05 to 0.20 V window, and the supply current also passes the 400 uA
       limit. The probe's nominal drop is below the plan's 0.28 V, so the
       plan's own operating point has less room still.
     - high
     - Run the gain bench at 0.45 V a side as well, at every corner, and hold
       the gain and supply limits and the IF common-mode goal there. Make the
       gate bias track the LO amplitude.
     - The gain bench at both LO amplitudes over the five corners, once the
       block's schematic and benches exist.
     - closed on the schematic (third review, finding 10)
   * - 2
     - The LO buffer of the second release is to be built from the same
       primitives, and none of them is an inductor or transformer. A buffer on
       the 0.4 V rail swings 0 to 0.4 V, which is +/-0.2 V after a coupling
       capacitor, and the capacitor gives the 220 uA of quad current no DC
       return. At ss_cold the quad's VTH is 0.604 to 0.661 V in the device
       table of the plan, so a -0.2 V trough needs VG near 0.4 V. That is the
       rail, and it leaves the bias mirror no headroom. The same table gives
       the pFET 0.40 uA for 20 um at VSG = 0.4 V with the n-well at VDD, as the
       case states, or 0.02 uA/um. Carrying only the 220 uA mean then takes
       11,000 um of pFET, and 2,500 um with the n-well at 0.1 V (1.75 uA per
       20 um), before the current peaks and the source capacitance at
       2.4 GHz. The thesis couples its VCO to the mixer through a transformer
       instead of a buffer (Section 4.3.4). The case holds, from arithmetic
       alone.
     - high
     - Define the LO port now as an interface (swing, source impedance, load,
       DC return) and plan a drawn inductor or transformer primitive for the LO
       buffer. Run the mixer benches through the defined source impedance.
     - The mixer gain bench driven through the LO port's source impedance, and
       the LO buffer's own bench into the quad, at five corners.
     - open: the gain bench drives the LO through 10 ohm a side. The LO
       buffer's bench belongs to the second release.
   * - 3
     - A replica error moves all four quad devices together, so the offset
       row cannot see it. At equal current density, a replica and mirror under
       5 uA against 55 uA per quad device allow at most 1.8 um2 for a 20 um2
       device, which gives sigma_VT = 4.1 mV and 12 mV at 3 sigma.
       ``ngspice -b benches/probes/qpmixer_vg_shift.sp`` lowers VG by 12 mV at
       0.40 V LO with a -50 dBm tone at 2 MHz IF over a 1 us window. The supply
       current falls from 220.2 to 184.2 uA (-16.3%), the load drop from 0.220
       to 0.184 V and the conversion gain from 9.59 to 8.48 dB. The load drop
       alone would cost 1.55 dB, so g1/I_avg rises by about 0.4 dB and the
       gain falls by 1.1 dB rather than the 1.5 dB of the case. A corner that
       passes at 8.5 dB would still ship parts near 7.4 dB.
     - high
     - Add replica and mirror mismatch to the sizing budget. Add a [[goal]]
       that holds the conversion gain at 8 dB over mismatch samples at the
       corner with the lowest nominal gain.
     - The gain bench over the 40 fixed-seed mismatch samples at the corner
       with the lowest nominal gain.
     - closed on the schematic: the project's offset_gain row holds every
       sample at 8 dB, and the least are 13.10, 14.93 and 10.82 dB at tt,
       ss_cold and ff_hot. The gain's 3 sigma over the samples is 0.391,
       0.411 and 0.364 dB against the 0.5 dB budget (``make check-offset``).

Findings from the primitives
----------------------------

Cases found while the mirror and pair primitives were drawn and checked. Each
one is a gap that neither DRC deck nor the simulator reports.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The kit's xhigh_po body is a resistor given by an expression, and
       ngspice 45 does not apply the body's tc1 of -2.47e-3 /K to it.
       ``benches/probes/xhigh_po_temperature.sp`` on the extracted
       rx_pair_res gives 1998.87 ohm at -20 C and 1995.93 ohm at 85 C
       against 1999.14 ohm at 27 C, where the card's coefficients give
       2232 ohm (+11.7%) and 1720 ohm (-13.8%). With the current set by the
       replica, the load drop, the gain and the IF common mode at ss_cold
       and ff_hot are then off by the same share, about -1.3 dB of gain at
       ff_hot.
     - high
     - The sizing code applies the body coefficients to R_L at each corner's
       temperature by hand, and the budget must hold with the scaled value.
     - ``rxbuild size`` solves every point with both load values and holds its
       bounds for both (doc/sizing.md). ``temperature_factor_of_the_card``
       checks the factor against the card by hand.
     - closed
   * - 2
     - Neither deck checks the HVI to n-well spacing (hvi.5, 0.7 um) on GDS
       input. A 0.645 um gap passed both in a probe layout. The block puts the
       native capacitor pair beside the quad's tub, whose n-well ring is wide.
     - medium
     - The rule is held by construction (``HVI_5_TO_NWELL``) where the block
       places a native device.
     - A unit test of the block layout's placement.
     - open
   * - 3
     - Neither deck checks the native device's length. A 0.285 um native gate
       passed both in a probe layout, and ngspice then finds no model.
     - medium
     - The model bins are enforced when a transistor is built (``bin.lmin``).
     - ``native_length_bin`` with 0.495 and 0.5 um.
     - closed
   * - 4
     - Magic extracts an xhigh_po head as contacted whether or not its cuts
       are drawn, and the KLayout deck has no rule for them, so a head
       without cuts passes every check.
     - medium
     - The resistor draws its cuts by the kit's slot rule.
     - ``head_cuts_as_the_slot_rule_places_them`` counts them at every width.
     - closed

Findings from the sizing code
-----------------------------

Cases found while the sizing code was written and held to ngspice 45. Figures
are from ``rxbuild size`` and ``rxbuild check-gain`` at the sizes of
doc/sizing.md.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The budget's G = (g1/I_avg) V_RL/2 leaves out the output conductance of
       the two quad devices on each IF node. At tt and 0.40 V of LO it gives
       14.48 dB, where a one-tone run of the bare quad gives 13.62 dB. The
       quad's mean gds of about 40 uS a device puts 1/(2 gds) near 12 kohm in
       parallel with R_L.
     - medium
     - The sizing's gain is g1 (R_L || 1/(2 gds_avg)), with gds_avg from the
       same period as g1. The budget's figure is printed beside it.
     - ``rxbuild check-gain`` in ``make test``: gain +1.5% and g1/I_avg -0.1%
       against the one-tone run.
     - closed
   * - 2
     - g1/I_avg is 32 to 44 /V over the corners, not 26 to 31 /V as the budget
       has it, and it scales with 1/T. Together with the load's temperature
       coefficient this spreads the gain by 6 dB from ff_hot (10.2 dB) to
       ss_cold (16.1 dB). The IF common-mode window then fixes the load drop,
       and the offset at ss_cold is 14.5 mV by the budget's formula against
       the 14 mV target.
     - medium
     - None in the first release. The 20 mV limit holds with 5.5 mV to spare.
       A bias current that rises with temperature would narrow the spread, and
       belongs to the bias generator.
     - doc/sizing.md, and the offset row once its benches exist.
     - open
   * - 3
     - The budget's load term, G V_RL/2 sigma_R/R, is not the load's own output
       offset, sqrt(2) V_RL sigma_R/R. The two agree only at G = 2 sqrt(2). At
       ss_cold the budget's term is 2.3 times the direct one, and the factor
       1.07 for the threshold term is 1.04 to 1.07 from the quad's own gm(t).
     - low
     - The sizing prints both estimates (14.5 and 12.9 mV at ss_cold). The
       budget's is the larger, so the quad is sized by it.
     - 40-sample schematic run at tt, ss_cold and ff_hot against both.
     - open
   * - 4
     - VG falls with the LO amplitude almost one for one, and from ss_cold to
       ff_hot by about 0.12 V. It spans -0.02 to 0.21 V over the corners and
       both amplitudes, wider than the 0.1 to 0.3 V window that row 5 of the
       first review asks for.
     - medium
     - The lower bound is dropped. IBIAS is sourced into VG from the rail, so
       only its headroom matters, and the plan's budget holds VG at most
       VDD - 0.1 V. The sizing fails a point where VG is above that.
     - ``vg_ceiling_just_past``, and the VG goal once the benches exist.
     - open
   * - 5
     - Equation 2.3 misses gm/ID at IC = 10 by +42% on the lvt nFET at
       L = 0.25 um and by +13% on the native at L = 0.5 um. It has no term for
       velocity saturation, mobility degradation or series resistance.
     - low
     - None. The block sizing runs the kit's device directly, and the misses
       are listed cases of ``rxbuild check-fit``.
     - ``rxbuild check-fit`` in ``make test``, which holds each miss to its
       row check:miss:fit.* of signoff/pending.
     - open, listed (fifth review, row 27)

Review of the sizing
--------------------

The sizes of doc/sizing.md at that time (48 fingers of 6.25 um a quad device)
and rows 1 to 4 of the sizing code's findings change the plan's budgets, so
they went to a separate review that was given only the requirements, the plan
and the proposal. It worked by hand calculation and found the supply current,
the gain floor, the offset limit, the IF bandwidth (a pole near 90 MHz at
ss_cold) and the dropped VG lower bound sound, and showed five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - 48 fingers of 6.25 um a quad device give 192 quad and 16 replica
       transistors after extraction, about 220 instances with dummies and
       capacitor units, against the 50 of the plan's CPU table. At 1.6 s of CPU
       per instance per simulated us the benches need about 107 minutes on two
       cores.
     - high
     - Fewer, wider fingers. The switch quad refuses 12.5 um fingers today
       (LU.2.1, diffusion 16.6 um from the tub's body ring), so they need body
       taps inside the quad, and the gate resistance of a wider finger must be
       held at 2.4 GHz. A project netlist that merges parallel fingers is the
       other lever (doc/ci_budget.md).
     - A timed ``.ci/run`` on two cores at the block's first extraction.
     - closed: the block is signed off on its merged extraction, so the quad
       has 40 fingers of 7.35 um for gate resistance, and ``.ci/run`` took
       1,064 s on two cores (doc/ci_budget.md).
   * - 2
     - A 3-sigma VG error of the replica (3.4 mV) moves the quad current by 8%
       at ss_cold and 6% at ff_hot. The IF common mode, with the load's
       temperature coefficient applied, then reaches 0.030 V at ss_cold and
       0.202 V at ff_hot, outside the 0.05 to 0.20 V window. The benches cannot
       see it, since ngspice drops the coefficient.
     - medium
     - None with a constant IBIAS, since the nominal load drop already spans
       0.21 to 0.35 V. The window's reason still holds at 0.030 V, where the
       quad keeps about 325 mV of VDS at its conduction edge. An IBIAS made as a
       voltage over a matched xhigh_po resistor would make the drop track a
       voltage, and belongs to the bias generator.
     - doc/sizing.md (the replica-loss column), and the common-mode goal.
     - open
   * - 3
     - With the output conductance in the gain, halving the quad width also
       halves its gds and wins part of the loss back, so only ff_hot might
       catch the half-width fault, and by the plan's 3.7 dB probe only just.
     - medium
     - The sizing code was run with the quad halved
       (``rxbuild size --quad 6.25:0.25:24``). In the ngspice view the gain is
       5.9 to 6.0 dB at ff_hot, 8.1 to 8.6 dB at tt, sf and fs and 10.2 to
       10.4 dB at ss_cold, so the fault fails the 8 dB row at ff_hot by about
       2 dB. The IF common mode rises to 0.23 to 0.28 V.
     - The half_switch_width patch on the schematic at five corners.
     - closed: the patch gives 5.78 dB at ff_hot on the schematic, and
       signoff's fault entry catches it there (findings from the gain bench,
       row 6)
   * - 4
     - The IIP3 swing budget of 80 mV a node assumed G = 3.5. With the gains of
       doc/sizing.md the -30 dBm run swings 128 mV a node at ss_cold, the node
       reaches -0.074 V and the quad's edge VDS falls from 348 to 220 mV, still
       above 4 kT/q.
     - low
     - The swing budget is G times 20 mV a node with the gain of the sizing, and
       the iip3 bench prints the edge VDS.
     - The iip3 bench at five corners.
     - open
   * - 5
     - The VG time constant of the sizing counts only the decoupling pair. The
       quad gates, about 300 um2 of thin oxide through the RF bias network,
       add up to about 2.5 pF, and a third of that takes ff_hot from 8.2 to
       10.5 ns, over the 10 ns budget.
     - low
     - The time constant must count the gates on VG, and the decoupling can
       then shrink toward 2 pF.
     - The VG drift printed by every bench.
     - open: the sizing now counts the gates (0.89 pF at tt) with the
       decoupling's simulated 2.1 pF, but not the Miller part, and the bench
       settles with about 17 ns (findings from the gain bench, row 2)

Third review
------------

The plan's third review read the LO-driven replica revision against the
requirements alone and showed five faults. The plan was changed for each, and
the project's benches cover them as below. Findings 10 and 12 are rows 1 and 3
of the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 13
     - The offset sample of 0.1 us cannot hold a whole cycle of a 2 MHz tone,
       so it cannot give each sample's gain, and a partial cycle biases the DC
       mean by up to 6.5 mV.
     - high
     - The offset bench carries a -60 dBm tone at 10 MHz IF, one cycle of the
       0.1 us window and 240 LO cycles, so the DC bin is untouched and the
       tone's bin is the sample's gain.
     - The offset bench's gain at 10 MHz against the gain bench's 10 MHz tone.
     - closed on the schematic: a nominal offset run gives 13.339, 15.185
       and 11.048 dB at tt, ss_cold and ff_hot, against the gain bench's
       10 MHz tone of 13.342, 15.186 and 11.047 dB (``make check-offset``).
   * - 14
     - VG balances only while the LO runs, so the DC point starts it at 0.44
       to 0.58 V. With 20 pF on VG the settling takes 36 to 105 ns, and a
       0.5 us window carries 0.3 to 0.7 dB of settling error.
     - high
     - 2 to 4 pF on VG, VG and the IF nodes started from the sizing code's
       values, a lead-in of at least five time constants, and the VG drift
       printed and held by a goal.
     - The VG drift goal of every bench.
     - open: the gain bench starts from benches/vg_start.tsv with a 100 ns
       lead-in, and its VG drift is at most 0.026 mV over five corners and
       three LO amplitudes. The loop settles with a time constant of about
       17 ns, not the 10 ns of the budget (findings from the gain bench,
       row 2).
   * - 15
     - The block has more transistors than the bare quad, and the mismatch
       and lead-in runs take the benches to 78 to 109 minutes on two cores.
     - high
     - Few wide fingers, few capacitor units, 0.13 us mismatch runs, and the
       cost measured again at the block's first extraction.
     - A timed ``.ci/run`` on two cores at each bench and at the first layout.
     - closed at the block's layout: the merged extraction has 10
       transistor lines from 268 fingers, the three benches cost 1,568 s of
       CPU against the plan's 2,680 s, and ``.ci/run`` took 1,064 s on two
       cores (doc/ci_budget.md).
   * - 16
     - The offset grows with the gain, which is highest at ss_cold, so an
       offset of 17 to 18 mV at tt reaches 20 to 21 mV there.
     - medium
     - The locked if_offset row runs its 40 samples at tt, ss_cold and
       ff_hot, and the quad is sized at the corner of highest gain.
     - The locked row.
     - closed on the schematic: mean plus or minus 3 sigma reaches -13.05 mV
       at ss_cold, -10.61 mV at tt and -8.21 mV at ff_hot.
   * - 17
     - A transformer with a coupling factor of 0.8 delivers 0.32 V a side from
       an 800 mV VCO, and VG rises almost one for one as the LO falls.
     - high
     - The LO port is 0.35 to 0.45 V a side, and the gain bench runs at both
       ends with the project's rows and goals there.
     - The gain bench at 0.35 and 0.45 V, and the VG goal.
     - closed on the schematic: the table below.

The gain bench over the five corners and three LO amplitudes, on the block's
schematic, as the sign-off run of this revision printed it
(``signoff run signoff/qpmixer.toml``; each figure is a window mean, and the
drift is that of VG):

.. list-table::
   :header-rows: 1

   * - corner
     - LO a side (V)
     - gain, 2 MHz (dB)
     - supply (uA)
     - IF common mode (V)
     - VG (V)
     - VG drift (mV)
   * - tt
     - 0.35
     - 13.26
     - 264.0
     - 0.130
     - 0.171
     - 0.015
   * - tt
     - 0.40
     - 13.37
     - 269.4
     - 0.124
     - 0.115
     - 0.014
   * - tt
     - 0.45
     - 13.45
     - 274.9
     - 0.118
     - 0.058
     - 0.010
   * - ss_cold
     - 0.35
     - 15.08
     - 256.4
     - 0.100
     - 0.228
     - 0.006
   * - ss_cold
     - 0.40
     - 15.22
     - 262.6
     - 0.092
     - 0.171
     - 0.006
   * - ss_cold
     - 0.45
     - 15.33
     - 268.6
     - 0.084
     - 0.113
     - 0.008
   * - ff_hot
     - 0.35
     - 10.99
     - 271.2
     - 0.164
     - 0.110
     - 0.006
   * - ff_hot
     - 0.40
     - 11.07
     - 275.8
     - 0.160
     - 0.055
     - 0.026
   * - ff_hot
     - 0.45
     - 11.12
     - 280.8
     - 0.155
     - -0.001
     - 0.025
   * - sf
     - 0.35
     - 13.25
     - 263.8
     - 0.131
     - 0.128
     - 0.016
   * - sf
     - 0.40
     - 13.37
     - 269.4
     - 0.124
     - 0.072
     - 0.024
   * - sf
     - 0.45
     - 13.44
     - 274.9
     - 0.118
     - 0.015
     - 0.009
   * - fs
     - 0.35
     - 13.27
     - 264.3
     - 0.130
     - 0.215
     - 0.017
   * - fs
     - 0.40
     - 13.38
     - 269.7
     - 0.124
     - 0.159
     - 0.013
   * - fs
     - 0.45
     - 13.46
     - 275.2
     - 0.118
     - 0.102
     - 0.014

Finding 10 holds: from 0.35 to 0.45 V of LO the supply current rises by 9.6 to
12.2 uA at each corner (3.5 to 4.7%), against +106% with a static replica. Finding
17 holds: VG stays at or under 0.228 V, 72 mV under the goal, at 0.35 V and
ss_cold.

For finding 12, a replica offset was planted in a copy of the block's netlist
(a 12 mV source in series with each replica gate, so that the loop sets VG as
for a replica whose threshold is 12 mV low) and run with the gain bench at
ff_hot and 0.35 V, the corner of least gain
(``benches/probes/replica_offset.sh ff_hot 0.35 12``). VG fell by 12.9 mV, the gain from
10.99 to 9.56 dB (-1.44 dB), the supply current from 271.2 to 226.7 uA and the
IF common mode rose from 0.164 to 0.206 V. The replica's own 3-sigma error on
VG is 3 x 1.56 mV / sqrt(2) = 3.3 mV, which costs about 0.40 dB at that
sensitivity, inside the 0.5 dB budget. A first probe forced VG 12 mV low with
an ideal source and lost only 0.57 dB, because the source also took away the
VG ripple of row 1 below; it is not used.

Findings from the gain bench
----------------------------

Cases found while the block's schematic and gain bench were built. Runs are
named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - VG ripples by about +/-12 mV at twice the LO frequency at tt and 0.40 V
       (0.104 to 0.128 V over 200 to 300 ns), against the plan's 0.5 mV. The
       conducting quad devices pull charge through their gates and the
       balun's centre tap, which the 2.1 pF on VG cannot hold. The window
       means settle, and VG settles 6 to 10 mV above the sizing's value.
     - medium
     - None in the first release; 0.5 mV would take about 80 pF. The sizing
       holds the gates at an ideal VG, so the benches start 8 mV low at tt
       and settle within their lead-in.
     - ``rxbuild check-gain`` prints the bench's VG beside the sizing's.
     - open
   * - 2
     - The VG loop settles with a time constant of about 17 ns (errors of
       6.3, 2.6 and 0.43 mV at 15, 30 and 60 ns at tt and 0.40 V), against
       8.3 ns from the sizing and the plan's 10 ns. The IF nodes move against
       VG by the quad's common-mode gain of about 5, so the quad's gate-drain
       capacitance counts about six times. The IF nodes also started at VDD,
       where the quad is off at the DC point, and dragged VG some 50 mV
       through that capacitance.
     - medium
     - The IF nodes start from the sizing's IF common mode as well as VG, and
       the lead-in is 100 ns (5.9 time constants). The sizing's time constant
       omits the Miller part and says so.
     - The VG drift goal (at most 0.026 mV).
     - open: the 10 ns budget is not met
   * - 3
     - The native capacitor pair is short of strong inversion at VG of 0 to
       0.2 V, and gives 2.10 pF where Cox gives 3.30 pF.
     - low
     - The sizing reads the pair's mean cgg over an LO period, and the pair
       was sized to 2.1 pF by simulation.
     - doc/sizing.md
     - closed
   * - 4
     - The gates load the 50 ohm source at 2.4 GHz, so the differential gate
       amplitude is 0.28 to 0.31 dB under the source EMF, where the bench
       conventions take the gate voltage to be the EMF.
     - low
     - The bench measures the gate amplitude at each RF tone by a coherent
       DFT and refers the gain to it, as the definition of conversion gain
       asks. It prints gate_over_emf_db beside the gain.
     - The gain bench.
     - closed
   * - 5
     - The locked if_bandwidth row reads bw.if_bw_mhz, and signoff shares runs
       only within one bench, so the bw bench repeats the 0.40 V gain run at
       five corners.
     - low
     - The locked row now reads gain.if_bw_mhz, and the bw bench is gone.
     - The if_bandwidth row, judged from the gain bench's runs.
     - closed
   * - 6
     - The half-width patch (tests/faults/half_switch_width.patch) fails the
       8 dB row at ff_hot only. With the patch the schematic gives 5.78 dB at
       ff_hot, 8.16 dB at tt, 8.30 dB at sf, 8.03 dB at fs and 10.11 dB at
       ss_cold, against 11.07, 13.37, 13.37, 13.38 and 15.22 dB without it.
       The halved quad also halves its output conductance, which wins back
       about 1 dB.
     - medium
     - None. The fault is caught at ff_hot; the other four corners stay
       above 8 dB, and the design is not moved toward the limit. A fault is
       caught when one corner fails, so this is not a miss of any check and
       no row of signoff/pending stands for it.
     - The half_switch_width fault entry.
     - closed: caught (on the extraction at four corners, block layout,
       row 8)
   * - 7
     - The bench's gain at tt and 0.40 V misses the plan's bare
       G = (g1/I_avg) V_RL/2 by 1.05 dB (13.37 against 14.42 dB), past the
       1 dB of the check, because the formula leaves out the quad's output
       conductance (sizing finding 1).
     - low
     - The comparison that stands for the gain is against the sizing's gain
       with the output conductance (13.44 dB, -0.07 dB). The bare formula's
       miss, 1.037 dB against 13.298 dB of the bench at this revision, is
       held to its row check:miss:gain.budget_formula of signoff/pending
       within 0.05 dB; until the list came in, that row was printed and
       gated nothing.
     - ``rxbuild check-gain`` in ``make test``.
     - open, listed (fifth review, row 27)
   * - 8
     - ngspice 45 drops the xhigh_po temperature coefficients, so the benches
       see 2542 ohm at ss_cold and 1879 ohm at ff_hot where the card gives
       2854 and 1636 ohm. With the card's values the least gain is 9.99 dB
       (ff_hot, 0.35 V) against the bench's 10.99 dB, and the IF common mode
       at ss_cold and 0.45 V is 0.054 V against 0.084 V.
     - medium
     - The sizing code applies the coefficients by hand and holds its bounds
       at temperature; ``make test`` runs it at every corner and amplitude.
     - ``rxbuild size`` in ``make test``.
     - open

Review of the schematic and gain bench
--------------------------------------

The sizes, the sizing code's new LO node and the gain bench change the plan's
budgets, so they went to a separate review that was given only the
requirements, the plan and a written proposal with the figures above. It worked
by hand calculation and found the supply current, the VG headroom, the IF common mode on the bench, the edge VDS,
the window's coherence, the tone level, the IF pole (141 MHz by hand against
127 MHz simulated), the gate resistance, the area and the tub's latch-up reach
sound, and showed six faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - About 190 transistors after extraction at the plan's 1.6 s of CPU per
       transistor per simulated us make 10,214 s of bench CPU, 85 minutes on
       two cores (102 with longer mismatch runs), against 45. The decoupling
       pair's 22 dummy fingers buy no matching, since both sides are on VG.
     - high
     - The decoupling pair has no dummies now (about 168 transistors). The
       remaining levers belong to the first extraction: a project netlist
       with each device's fingers merged (signoff's ``extracted``), the
       16 ps step (row 2 of doc/ci_budget.md's bench table) and the windows.
       The quad is not made smaller, since 50 um2 would leave the offset at
       17.2 mV at ss_cold.
     - A timed ``.ci/run`` on two cores at the first extraction.
     - open
   * - 2
     - The VG time constant is about 17 ns, and the IF nodes started at VDD
       put about 50 mV of error on VG. A 30 ns lead-in for the mismatch runs
       would leave 1.1 to 2.6 mV of drift.
     - high
     - The IF nodes now start at the sizing's IF common mode, which leaves
       8.4 mV of start error at tt. Every run keeps at least 85 ns of lead-in,
       the offset runs of the next issue included.
     - The VG drift goal.
     - open
   * - 3
     - Forcing VG 12 mV low with an ideal source also removes the ripple, and
       gave only -0.57 dB where the sizing's sensitivity predicts about
       -1.5 dB.
     - medium
     - The probe is now a 12 mV replica offset: -1.44 dB, and about 0.40 dB
       for the replica's 3-sigma error (third review, finding 12).
     - The gain over the 40 mismatch samples, in the next issue.
     - open
   * - 4
     - At the schematic's gains the -30 dBm IIP3 run swings 90 mV a node at
       tt and up to 123 mV at ss_cold with the card's resistance, over the
       80 mV budget.
     - medium
     - For the iip3 bench of the next issue, which prints the swing and the
       edge VDS; the run levels are those of the specification.
     - The iip3 bench.
     - open
   * - 5
     - The benches and the sizing disagree on R_L at the extreme corners.
     - medium
     - As row 8 of the findings from the gain bench: the simulator drops the
       card's temperature coefficients, the sizing applies them.
     - ``rxbuild size`` in ``make test``.
     - open
   * - 6
     - The gain check against G = (g1/I_avg) V_RL/2 fails by 1.05 dB.
     - low
     - As row 7 of the findings from the gain bench.
     - ``rxbuild check-gain``.
     - open, listed as check:miss:gain.budget_formula

Findings from the IIP3 and offset benches
-----------------------------------------

Cases found while the iip3 and offset benches and rxmeas were built, on the
block's schematic. The runs are ``signoff sim signoff/qpmixer.toml iip3
--schematic`` and copies of benches/iip3.sp with other tolerances, read by
rxmeas.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - At ngspice's default reltol of 1e-3 the Newton error is of the size
       of the IM3 bins, 60 to 70 dB under the tones. At ff_hot the lower IM3
       at -35 dBm read 23.1 uV where tighter runs agree on 13.2 to 13.8 uV,
       and the worse side's IIP3 at the two levels came out 3.4 dB apart
       (-2.73 and +0.66 dBm). At tt the 2 MHz IM3 of the -35 dBm run stood
       only 3.3 dB over the floor, which the 10 MHz bin set.
     - medium
     - The iip3 deck sets reltol to 1e-5. At ff_hot the worse side then
       reads -0.42 and -0.29 dBm at the two levels, against -0.52 and
       -0.28 dBm at 1e-6 and -0.37 and -0.26 dBm at 1e-5 with a 4 ps step.
       The least IM3 height over the floor is then 10.5 dB (ss_cold) to
       18.9 dB (tt). A corner's two runs cost about 71 s of CPU against
       51 s.
     - rxmeas refuses an IM3 bin less than 10 dB over the floor and two
       levels more than 1 dB apart, on every iip3 run.
     - closed on the schematic
   * - 2
     - With tones at 4 and 6 MHz, f2 - f1 falls on the lower IM3 bin (2 MHz)
       and 2 f1 on the upper (8 MHz). A balanced output cancels both, so the
       schematic shows none, but an imbalance after extraction or under
       mismatch would add second-order products to the IM3 bins.
     - low
     - The tones are the plan's and stay. The noise floor includes the
       10 MHz bin, f1 + f2, which carries the same imbalance, so an IM3 bin
       that such a product could move is refused.
     - The floor check of every iip3 run, on the extracted block as well.
     - closed: on the first extraction the f1 + f2 bin rose 10 dB and the
       ss_cold run was refused, which found the LO to RF coupling of the
       block layout's findings, row 5. After that fix the least height is
       15.3 dB.
   * - 3
     - The plan budgets at most 80 mV of peak swing on each IF node in the
       -30 dBm run, for a gain of 3.5. The sized gain is 4.7 at tt and 5.8
       at ss_cold, and the swing about the mean, LO ripple included, is 97 to
       139 mV (greatest at ss_cold, where the IF common mode is 0.089 V).
     - low
     - None. The IIP3 is -0.42 dBm at worst against the -20 dBm limit and
       the -12 dBm stretch row, and the two levels agree within 0.3 dB at
       every corner, so the swing does not compress the tones.
     - The iip3_if_swing stretch row, printed at every corner.
     - open: the stretch row misses, and signoff prints it; a stretch row
       that its bench measures gates nothing and stands on no list
   * - 4
     - At ss_cold the lower third-order term is near a null, and its bin
       stands 10.5 dB over the floor in the -35 dBm run, 0.5 dB from
       refusal. After extraction that bin may be refused, although the other
       side sets the figure (0.97 dBm against 3.12 dBm on the lower side).
     - low
     - None yet. rxmeas prints each run's least height over the floor
       (im3_margin_db_low and im3_margin_db_high), and a refusal there is a
       limit of the measurement, to be treated when it happens.
     - The floor check of every iip3 run.
     - closed: the refusal happened on the extraction and was mended by
       the 4 ps step (block layout's findings, row 6).

Fourth review
-------------

The revision that signs the block off on its merged extraction was read against the
requirements alone, by hand calculation, and five faults were shown. Rows 20 to 22 are covered
at the block's layout, and rows 18 and 19 by the checks of the drawn block.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 18
     - ngspice 45 drops the temperature coefficients of the xhigh_po body, so
       signoff runs the two extreme corners with R_L at the corner's resistor
       section but at 25 C, about 12% low at ss_cold and 15% high at ff_hot.
       On the schematic the ff_hot gain at 0.35 V of LO reads 10.99 dB where
       the card gives 9.99 dB, and the ss_cold IF common mode at 0.45 V reads
       0.084 V where the card gives 0.054 V, 4 mV inside its goal. Redefining
       the kit's sheet parameter, before or after the models or on the
       instance, leaves the value unchanged.
     - high
     - ``rxbuild check-card`` runs the gain bench at ss_cold and ff_hot and
       three LO amplitudes on copies of the merged extraction with every
       xhigh_po body length scaled to the card's value, and holds the gain
       and supply limits and the IF common-mode and VG goals there. One
       scaled 5.73/25 um unit must read the card's hand value within 1%, and
       the gain change at ff_hot and 0.35 V must lie within 25% of the
       sizing code's.
     - ``make test``, with unit tests of the scaling, each bound just inside
       and just past, and the least and greatest in both orders.
     - closed: every point holds. The least gain is 9.99 dB at ff_hot and
       0.35 V of LO, the IF common mode is 0.060 to 0.192 V and VG at most
       0.232 V (``rxbuild check-card``, doc/layout.md). The scaled unit reads
       the card's value within 3e-8.
   * - 19
     - "rc" extraction splits LOP and LON into pieces, so no fingers merge
       and the benches cost about 17 times more. Vias alone can spend 2 ohm
       of the LO budget, and 25 um fingers contacted at one end put about
       335 ohm on each RF net, 4 to 5 dB of loss at 2.4 GHz that no row sees.
     - medium
     - No "rc" extraction. checks/geometry.py traces the LO and RF nets of
       the drawn GDS from their pins and solves a resistor network of their
       shapes with every via and contact at the kit's values. It holds the LO
       path at 1 ohm a side and the RF gate network's loss at 2.4 GHz at
       0.5 dB, with the gate capacitance of each corner's operating point,
       and the pairs' extracted wiring capacitance within 5%.
     - ``make test``: the check on the block and tests/test_geometry.py,
       with layout cases just inside and just past 1 ohm and 0.5 dB, a
       finger fed at one end against R/3, pair cases at 4.9% and 5.1% in
       both orders, and unreadable inputs.
     - closed after the LO plates were widened (findings from the checks of
       the drawn block, row 1): LOP 0.931 and LON 0.934 ohm, gate loss
       0.065 dB at worst, pairs within 2.3%.
   * - 20
     - The CI budget left out the fault copies, the block's own DRC, LVS and
       extraction, and the noise runs. Each fault rebuilds and extracts in a
       copy, and two 10 us noise runs a corner cost about 1,340 s a corner,
       which takes CI to about 85 minutes on two cores.
     - medium
     - Rows for both faults, the block's checks and one 2 us noise run a
       corner, a recount at 4,750 s, and the levers named.
     - A timed ``.ci/run`` on two cores at the block's layout
       (doc/ci_budget.md).
     - open until the noise bench: at the block's layout ``.ci/run`` took
       1,064 s on two cores with 1,942 s of user CPU, both faults 99 s of
       it, and the three benches 1,568 s of CPU against the table's
       2,680 s (doc/ci_budget.md).
   * - 21
     - The time constant of VG is about 8 ns of C_VG over the replica's gm
       plus 9 ns of Miller effect, so 4 pF needs about 120 ns of lead-in,
       and the offset window opens at about 4.1 time constants with nothing
       judging its drift.
     - low
     - C_VG of 2 to 2.5 pF, a lead-in of five time constants, and a project
       row that holds each offset sample's VG drift to 0.2 mV.
     - The offset_vg_drift row over the 120 offset samples, and the gain
       bench's vg_drift rows, on the merged extraction.
     - closed on the merged extraction: C_VG is 2.05 to 2.47 pF by an AC
       analysis (findings from the block layout, row 3), and the greatest
       VG drift is 0.069 mV over the 120 offset samples and 0.020 mV in the
       gain bench (``signoff run signoff/qpmixer.toml``).
   * - 22
     - Magic writes alternate fingers with drain and source exchanged, so a
       mean of ad and as as written moves junction area between nets. LVS
       compares only w, l and count, and signoff's test of the file needs
       only half of Magic's capacitance.
     - low
     - ``rxbuild merge`` exchanges ad with as and pd with ps along with the
       terminals, and ``rxbuild merge --check`` holds the merged file to
       Magic's flat one: the finger count of each merged device, the
       resistor and port lines, and each net's wiring capacitance, junction
       area and junction perimeter. ``make`` and CI merge before
       ``signoff run``.
     - ``make test``: the check on the block's own extraction (10 devices
       from 268 fingers, 9 nets), 12 unit tests of the merge and
       tests/test_merge.sh, whose planted cases (a merged line reversed
       without its junctions, a dropped wiring capacitor) fail the check by
       name.
     - closed

Findings from the block layout
------------------------------

Cases found while the block was laid out and its rows run on the merged extraction. Runs are
``signoff sim signoff/qpmixer.toml BENCH`` on the extraction of the time, and copies of their
run folders with one element changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The quad's gates were 24 fingers of 12.25 um, contacted at one end.
       By hand each RF net then has about 21 ohm of gate resistance against
       1.5 pF, 0.9 dB of loss at 2.4 GHz, over the plan's 0.5 dB.
     - medium
     - 40 fingers of 7.35 um at the same width and length, 8.5 ohm and
       0.16 dB by hand. The sizing and the VG starts were run again.
     - The geometry check of the drawn block (Fourth review, row 19).
     - closed: the check measures 19.3 ohm an RF net, more than twice the
       hand figure, because the hand figure left out the net's wiring
       (findings from the checks of the drawn block, row 2). The loss is
       0.065 dB at worst.
   * - 2
     - The decoupling pair's fingers of 26 um put diffusion more than
       15 um from its ring, which Magic's LU.2 rule refuses (26 places in
       one row, 48 with two rows of 13 um fingers).
     - high
     - Units of 11 um fingers in two rows.
     - The block's drc item.
     - closed
   * - 3
     - C_VG was budgeted from BSIM4's cgg averaged over an LO period, 2.1 pF
       at tt. An AC analysis of the decoupling line at the operating point
       gives 2.76 pF, and the extraction adds 0.24 pF of wiring, so VG
       carried 3.0 pF, over the 2.5 pF of row 21.
     - low
     - 20 fingers a unit in place of 26. The AC analysis then gives 1.85 to
       2.27 pF over VG of 0 to 0.2 V, and 2.05 to 2.47 pF with the wiring.
     - benches/probes/cvg_ac.sp, whose figures doc/layout.md gives, and
       row 21.
     - closed
   * - 4
     - RFN took the outer gate bus of both quad rows, nearer the body ring,
       and carried 73.4 fF of wiring against 68.8 fF on RFP (6.6%).
     - medium
     - RFP takes the inner bus of the top row and the outer bus of the
       bottom row. The two then carry 70.5 and 71.7 fF (1.7%), and 69.4 and
       68.1 fF (1.8%) after the change of row 5.
     - The pair check of checks/geometry.py, 1.75% on RFP and RFN.
     - closed
   * - 5
     - Each LO plate passed under the RF strap at its own end of the quad,
       and each LO strap covered its row up to the gate buses. LOP then
       coupled 11.1 fF to RFP and 8.6 fF to RFN. At ss_cold the differential
       IF carried 1 mV of offset and an f1 + f2 product 10 dB above the
       schematic's, and a copy with only the LO to RF capacitors averaged
       removed both.
     - medium
     - A short plate of each LO net under the far RF strap, and LO straps
       that stop half way across their rows. LOP then couples 8.68 fF to
       RFP and 8.10 fF to RFN.
     - The iip3 bench's f1 + f2 bin, which rxmeas counts in the floor, at
       every corner on the extraction.
     - closed
   * - 6
     - At ss_cold the -35 dBm run's lower IM3 bin stood 8.5 dB over a bin at
       24 MHz, so rxmeas refused the run and the iip3 row had no figure. At
       a 4 ps step the 24 MHz bin fell by 9 dB while the IIP3 moved by
       0.1 dB at tt, so it was discretization error of the 8 ps step.
     - high
     - The iip3 deck steps at 4 ps, which costs about 45% more CPU (85 s
       against 59 s a corner).
     - The iip3 row and rxmeas's floor check at every corner.
     - closed: the least IM3 height over the floor is 15.3 dB (ss_cold,
       -35 dBm), and the iip3 row reads -0.37 to +0.47 dBm over the five
       corners (``signoff run signoff/qpmixer.toml``).
   * - 7
     - With a cell's ``extracted`` set, ``signoff extract`` writes that file
       in place of Magic's, so the merge read its own output and its check
       compared the merged file with itself.
     - high
     - ``make extracted`` clears the configuration's ``merged`` variable
       for the extraction, and ``rxbuild merge`` and its check refuse a
       flat file that holds mult, which Magic never writes.
     - A unit test merges a merged file and checks it against itself, and
       both are refused.
     - closed
   * - 8
     - The half-width fault's copy rebuilt the layout but kept the committed
       schematic view, so its extraction failed LVS and signoff counted the
       fault as a build that failed, not as a catch.
     - high
     - The fault's build copies the rebuilt schematic view into views/
       before ``make extracted``.
     - The faults group of ``signoff run``.
     - closed: the fault is caught by conv_gain on the extraction, at
       7.40, 9.12, 5.24, 7.71 and 7.09 dB (tt, ss_cold, ff_hot, sf, fs).
       ss_cold stays above 8 dB; a fault is caught when one corner fails,
       so no row of signoff/pending stands for it.
   * - 9
     - The 30 ns transient on Magic's flat extraction and on the merged
       netlist differ by 0.53 mV of differential IF (92 mV peak) and 0.64 mV
       of VG, over the 0.1 mV bound, at reltol 1e-4, 1e-5 and 1e-6, with
       gear integration and at a 4 ps step. The merged netlist unfolded to
       one line a finger agrees with it exactly, and merging only the quad's
       four dummy fingers reproduces the whole difference. Magic writes
       123.5 um2 and 740 um of junction on one dummy finger of each LO net,
       which puts 243 um2 on LON where 110.6 um2 is drawn, and every finger
       has its own body resistor network in the kit's cards (rbodymod = 1,
       50 ohm). The flat file holds that junction behind one finger's
       network and the merged file spreads it over two. A copy of the kit's
       cards with rbodymod = 0 left 0.26 mV and 0.17 mV, the size of the
       error between runs on different time points. The gain bench at tt on
       the flat file (``signoff sim -D merged= signoff/qpmixer.toml gain
       --corner tt``, 16 times the CPU) reads 0.05 to 0.08 dB more gain,
       1.5 to 2.9 uA more current and an IF common mode 1.7 to 3.2 mV lower
       than the merged file over the three LO amplitudes.
     - low
     - None. The merge keeps every net's junction area and perimeter as
       the plan asks, and its even share is nearer the drawn diffusion than
       Magic's lump.
     - tests/test_merge_tran.sh under ``rxbuild listed merge_tran`` in
       ``make test``, which holds the two misses to their rows
       check:miss:merge_tran.if and .vg of signoff/pending within 0.05 mV,
       and fails on a run that cannot be read. Since the LO feed was redrawn
       (findings from the checks of the drawn block, row 1) the runs differ
       by 0.5596 mV of IF and 0.6741 mV of VG.
     - open, listed (fifth review, row 27)

Findings from the checks of the drawn block
-------------------------------------------

Cases found while the guard-ring rule, the geometry check and the card-value check were built
and run on the block. Runs are ``checks/geometry.py build/gds/qpmixer.gds
build/extracted/qpmixer_merged.spice`` and ``rxbuild check-card`` on the extraction of the
time, and the same on copies of the layout with one element changed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The LO path measured 1.387 ohm from the LOP pin to the sources and
       1.391 ohm for LON, over the 1 ohm budget. The met2 plate from each pin
       to its strap was 4 um tall and about 24 um long and took 0.77 ohm.
     - medium
     - Outside the quad's frame each plate grows 5.5 um away from the
       channel with met1 under it, and each landing reaches 4 um into its
       row, which lands it on the strap with 81 via2 cuts in place of 18. LOP then measures
       0.931 ohm and LON 0.934 ohm.
     - The geometry check in ``make test``.
     - closed
   * - 2
     - The hand figure of the gate resistance, 8.5 ohm an RF net, counted the
       fingers only. The check measures 19.3 ohm, of which the fingers are
       8.9 ohm and the rest is the pin lead, the gate buses fed from one end,
       three via2 cuts and the met3 strap. Against the 1.5 pF of that hand
       figure the loss would be 0.76 dB, over the budget.
     - low
     - None to the layout. The gate capacitance of the net's two devices,
       averaged over an LO period at each corner's bias, is 0.40 to 0.42 pF,
       and the loss 0.059 to 0.065 dB. With the channel held on (1.03 pF)
       the loss would be 0.37 dB, so the budget holds at any bias. The
       1.5 pF was above the 1.22 pF of the oxide alone.
     - The geometry check, whose tests hold a gate case just inside and just
       past 0.5 dB and a strong-inversion run of the devices.
     - closed
   * - 3
     - The 4 um landings cover the first gates of each row, which belong to
       one RF net, and raise the differential LO to RF coupling (LOP to RFP
       plus LON to RFN, less the cross terms) from 1.16 to 1.49 fF. Plates
       grown up to the RF riser raised it to 2.09 fF. In the first layout
       5 fF gave 1 mV of offset at ss_cold (block layout, row 5).
     - low
     - The grown plates stop at the quad's frame. The 0.33 fF that remains
       buys 7% of margin on the LO resistance, and the offset and IIP3 rows
       judge its effect.
     - The if_offset row at three corners and the iip3 row's floor, on the
       extraction.
     - closed: at this layout the if_offset row's worst mean plus 3 sigma
       reads 12.47 mV at ss_cold against 12.40 mV before, and the iip3 row
       -0.37 to +0.45 dBm (``signoff run signoff/qpmixer.toml``).
   * - 4
     - The sizing code's resistance at temperature
       (``rxcells::sizing::kit::temperature_factor``) applies the heads'
       coefficients over a value where ngspice 45 has already applied them,
       and leaves out the card's head multiplier (sw_poly_head_res, 1.125 in
       the high section and 0.875 in the low). R_L at temperature is then
       about 0.04% off at ff_hot.
     - low
     - None yet. The card-value check takes the card's value by hand with the
       multiplier and scales the body alone. The sizing's own error is 20
       times under the card check's 1% bound on the unit.
     - The card-value check's unit test and its gain change against the
       sizing (0.981 of the sizing's change at ff_hot and 0.35 V).
     - open

Fifth review
------------

The fifth review of the plan covers the duty-cycle study, the noise bench, the list of what
is not met and the IF chain's study. Row 27 came with the list, and rows 23 and 24 with the
duty-cycle study. Row 26 comes with the noise bench and row 25 with the IF chain's study.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 23
     - The duty-cycle study's points at D of 0.4 and above pull the IF nodes
       under VSS. At tt and 0.40 V of LO, D of 0.39 to 0.49 needs VG of 0.40
       to 0.55 V, where each quad device draws several milliamperes, and with
       the block's 2.2 kohm loads on VDD the plan's review found the IF
       nodes at -0.19 to -0.12 V in a 20 ns run. The devices then conduct both ways as passive
       switches, which neither D nor equation 4.4 describes.
     - high
     - The loads return to an ideal supply that is set at each point so that
       the IF common mode is 0.13 V, and R_L of equation 4.4 is the load's
       resistance at that drop. Each point prints its IF voltage and counts
       only while every quad device conducts from IF to LO throughout the
       period. The supply alone did not stop the devices conducting both
       ways, because the IF nodes then swing within the period; row 1 of the
       findings from the input-resistance study adds the IF capacitor.
     - ``rxbuild check-rin`` in ``make test``, and the study's table
       (doc/rin_duty.md), whose IF and reverse-share columns show each
       point.
     - closed
   * - 24
     - The simulated curve would measure another quantity than equation 4.5.
       Equation 4.5 is the period average of the sources' small-signal
       conductance, while the ratio of the LO port's fundamental voltage and
       current is a large-signal describing function, 1.5 times higher for a
       square-law device at D = 0.5. The port's admittance also holds a large
       susceptance (0.74 + j7.03 mS at the block's bias in the plan's review),
       so the magnitude of V1/I1 would read 141 ohm where 1/Re is
       1,351 ohm.
     - high
     - A 1 mV tone at f_LO (1 + 1/60) is added to LOP, the window holds 60
       LO periods, and Rin is 1/Re of the admittance at the tone from the
       difference of two runs with the tone of either sign. The describing
       function is printed beside it. On our quad at tt it reads 2.2 to 4.7
       times the small-signal Rin at D = 0.2 to 0.3, 1.5 to 1.9 times at
       D = 0.4 and 0.45, and 1.1 to 1.4 times from D = 0.5 on
       (doc/rin_duty.md).
     - The method check in every ``rxbuild check-rin``: 50 ohm with 1 pF in
       place of the quad reads 50.000 ohm, a describing function of
       50.000 ohm and 1.0003 pF, and the quad with its LO held gives the
       conductance and susceptance of an .ac run within 0.002% and 0.05%.
     - closed
   * - 27
     - The list of what is not met would hold the first release back. The
       IF chain and LO buffer rows stand until the second release's blocks
       exist, and a miss of our own checks, such as the gm/ID fit at
       IC = 10 (8.13 against 5.72 /V, +42% against a 10% bound), leaves the
       list only when its check passes.
     - medium
     - None to the rule, which is the specification's: no release is cut
       while signoff/pending holds a row other than one that analysis and
       three recorded attempts show out of reach, printed with its best
       figure. A stretch row leaves the list once its bench measures it, met
       or not. Every miss of our own checks now stands in the list as a row
       check:miss:CHECK.ITEM with its figure and bound, and each is mended
       or shown out of reach before the first release. The table below
       gives each listed miss, its analysis so far and what mending it would
       take. No attempt at mending is recorded yet for any of them.
     - The list that CI prints, and every own check through rxcells::pending
       (``rxbuild check-fit``, ``check-gain``, ``check-card``,
       ``check-offset``, and ``rxbuild listed`` for the geometry check and
       the flat-against-merged transient).
     - open

Listed misses at this revision (``make test``, and the rows of signoff/pending):

.. list-table::
   :header-rows: 1
   :widths: 18 12 36 34

   * - Row
     - Figure and bound
     - Analysis
     - What mending would take
   * - check:miss:fit.nfet_01v8_lvt.gm_id.10,
       check:miss:fit.nfet_03v3_nvt.gm_id.10
     - 42.09% and 13.45%, at most 10%
     - Equation 2.3 is the EKV interpolation with a constant mobility: in
       strong inversion it tends to ID proportional to the square of the
       overdrive, and gm/ID to 2 over the overdrive. It has no term for
       velocity saturation, mobility degradation by the vertical field or
       series resistance, which all lower gm/ID as the overdrive grows. At
       IC = 10 the lvt device sits at VGS near 0.83 V. The error falls as
       the channel lengthens and the carriers slow: +42% for the nFET at
       0.25 um, +13% for the native at 0.5 um, -5.6% (a pass) for the pFET
       at 0.35 um, as velocity saturation, whose critical field is
       2 v_sat / mu, would order them. The IC = 0.1 and 1 points pass within
       2.7%, so the fit holds where the block's switches work. The block's
       sizing does not use these relations at IC = 10: it runs the kit's
       device in ngspice.
     - A fourth fitted parameter for each flavour: the velocity-saturation
       term of the charge-based EKV model (lambda_c = L_sat / L), or a
       mobility-degradation term with a series resistance, in the gm/ID
       relation and in every user of it. It would be fitted at one strong
       inversion point and checked at points it was not fitted on (IC = 3
       and 30, and a second length), so that the check does not pass by
       construction. Narrowing the check to IC of 3 or less would ease a
       bound, and is not done.
   * - check:miss:merge_tran.if, check:miss:merge_tran.vg
     - 0.5596 mV and 0.6741 mV, at most 0.1 mV
     - Findings from the block layout, row 9: Magic writes each LO net's
       junction on one dummy finger, behind that finger's own body resistor
       network, and the merge shares it between the two dummy fingers. The
       merged netlist unfolded to one line a finger agrees with it exactly,
       and merging only the quad's dummy fingers gives the whole difference.
       reltol 1e-5 and 1e-6, gear integration and a 4 ps step did not move
       it. With the kit's body resistors removed (rbodymod = 0) 0.26 and
       0.17 mV remained, about the difference between runs on different
       time points.
     - A merge that leaves the dummy finger carrying Magic's junction on a
       line of its own, so that both files put the junction behind the same
       network, then the same comparison. Whether the remaining difference
       of the time points falls under 0.1 mV is not known; the row's figure
       would then be the best one of that run.
   * - check:miss:gain.budget_formula
     - 1.037 dB, at most 1 dB
     - Findings from the gain bench, row 7, and sizing finding 1: the plan's
       bare G = (g1/I_avg) V_RL/2 has no term for the quad's output
       conductance. At tt and 0.40 V of LO, R_L of 2200 ohm in parallel with
       1 / (2 gds_avg) is 1978 ohm, which alone costs 0.92 dB. The sizing's
       gain with that term is within 0.07 dB of the bench.
     - A quad whose output resistance is high enough that the bare formula
       falls within 1 dB, that is a longer channel or a smaller current per
       unit width, each of which moves the block's sized gain, current and
       VG at every corner and is a change to the design, not to the check.
       Otherwise analysis and three recorded attempts.
   * - check:miss:rin.schematic.tt.a0.40.d0.55 and .d0.60 with gm + gmb,
       .d0.45 to .d0.60 with gm alone (``.gm_only``), and the same six of
       rin.extracted
     - 24.36% and 43.11% with gm + gmb, and 20.04%, 33.57%, 50.15% and
       72.35% with gm alone (schematic); the extraction within 0.3 points of
       each; at most 20%
     - Findings from the input-resistance study, row 2: equation 4.5's pulse
       factor is least at D = 0.5 and rises after it while the simulated
       conductance keeps growing, and gm alone leaves out the body
       transconductance, a fifth of gm at the peak on our quad.
     - The check holds the thesis's equation on our quad, so mending it in
       the check's own terms would take a quad whose conductance stops
       growing past D = 0.5, which is no design goal. A computed curve from
       the period average of the device's own small-signal source
       conductance, gm + gmb + gds at each instant, would be a different
       computation and a study of its own. Otherwise analysis and three
       recorded attempts.

Findings from the input-resistance study
----------------------------------------

Cases found while the duty-cycle study was built and run at tt (doc/sizing.md, section
"Input resistance against duty cycle").

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - With the loads on a supply set for 0.13 V of IF common mode and no
       capacitor on the IF nodes, every point at D of 0.4 and above has its
       devices conducting both ways. Each IF node carries 5 to 20 mA of load
       current that only the quad can sink, and the quad conducts for part
       of the period. In the short form's first runs, before this fix, at
       0.40 V of LO and D = 0.5 the nodes swung from
       -0.21 to +0.81 V within each period about a mean of 0.13 V, and the
       LOP devices carried up to 47% of their peak from LO to IF. Copies of
       that bench's decks run by hand with a capacitor on each IF node gave a
       reverse share at D = 0.4 and 0.6 of 0.15 and 0.44 with 200 fF (the
       gain bench's load), 0.005 and 0.31 with 1 pF, and 0.02 and 0.06 with
       5 pF.
     - high
     - Each IF node of the study bench carries 1 nF, starting at 0.13 V, so
       that the node is steady over the LO period as equations 4.4 and 4.5
       take it (100 pF at first, see the review of the study bench). Secant
       steps on the supply then no longer settled within short runs, and at
       D = 0.6 on the extraction they had left the IF common mode at
       0.137 V after ten, so the supply is now found from one run with the
       IF nodes held at 0.13 V and the load's drop at the current it gives.
       The reverse share is then 0.0080 or less at every point of the short
       form and the IF voltage within 1.1 mV of 0.13 V (``rxbuild check-rin``
       at e5ed829). The block and its
       signed-off benches are unchanged. The capacitor also holds the IF
       nodes at the tone's offset of 40 MHz, so the simulated Rin leaves out
       the load's feedback through the IF nodes.
     - ``rxbuild check-rin``: a point whose devices conduct both ways, or
       whose IF voltage is more than 5 mV from 0.13 V, does not count, and
       fewer than three counted points in a column fail. The unit tests of
       qpmixer::rin hold the reverse share to its value on waveforms with
       0, 0.5% and 30% of reverse current.
     - closed
   * - 2
     - Equation 4.5 misses the simulation by more than 20% at the top of the
       range. At 0.40 V of LO on the schematic (``rxbuild check-rin`` at
       e5ed829), with gm + gmb in equation
       4.4, the computed Rin is 12.19 and 12.28 ohm at D of 0.55 and 0.60
       against 9.80 and 8.58 ohm simulated (+24.4%, +43.1%), while D of
       0.40 to 0.50 hold (-10.5% to +10.3%). With gm alone, as the thesis
       writes it, only D = 0.40 holds (+8.9%), and D = 0.45 to 0.60 read
       +20.0% to +72.4%. The pulse factor pi / (2 sin(pi D)) of equation 4.5
       is least at D = 0.5 and rises after it, whereas the conductance keeps
       growing with VG. gm alone leaves out the body transconductance, a
       fifth of gm at the peak here, because the quad's body sits at VSS
       while its source swings to -A.
     - medium
     - None to the check, which holds the thesis's equation on our quad in
       both readings. The twelve missing points of the two columns stand in
       signoff/pending.
     - ``rxbuild check-rin``, which holds each miss to its row within
       2 percentage points.
     - open
   * - 3
     - BSIM4's drain current is positive in either mode: an operating point
       run by hand of two 7.35/0.25 um devices with drain and source swapped,
       at VGS = 0.8 V and 0.3 V between the two terminals, printed
       213.619 uA for both. A reverse share taken from the sign of id would
       read zero for a device conducting from LO to IF, and in the
       extraction Magic writes two of the four quad devices with the LO node
       as drain.
     - medium
     - The current from IF to LO is id with the sign of V_IF - V_LO, the
       channel carrying its current from the higher terminal to the lower,
       and each device's IF and LO nodes are read from its netlist line
       whichever is drain.
     - The unit tests of qpmixer::rin: the extraction's devices are read
       with their IF and LO nodes in both orders, and the reverse share of
       a device whose IF node dips under its LO node is its share of the
       peak.
     - closed

Review of the study bench
-------------------------

Row 1 above changes the plan's bench for the duty-cycle study, so the change was reviewed
against the requirements and the plan alone: the issue's text, the locked specification,
the plan's section on the study, rows 23 and 24 of its review, and the thesis's Section
4.3.3. The review ran its own decks at tt, ss_cold and ff_hot with 100 pF on each IF node,
and found the items of the change that set the supply, measure the admittance and judge
the conduction sound: the window's IF mean was 0.1300 to 0.1302 V at every point it ran,
the reverse share at most 1.1e-3, a 20 ohm resistor read 20.0000 ohm, and at D = 0.5 the
result moved by under 0.3% with a 0.2 or 5 mV tone, a step of a 400th of the period, a
reltol of 1e-4 or 48 periods of lead-in.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - Equation 4.4 with gm alone cannot meet the acceptance on this bench.
       The conductance into a source whose body is held at VSS is
       gm + gmb + gds, and gmb/gm is 0.19 to 0.22 at the peak at every
       point. On the review's decks the gm-alone curve read +10% to +17% at
       D = 0.40, +31% to +42% at D = 0.5 and +68% to +86% at D = 0.6, and
       with gm + gmb -6% to +16% over D = 0.40 to 0.50. The period mean of
       gm + gmb + gds with the drain held at 0.13 V fell 3% to 11% below the
       simulated Rin at every point.
     - high
     - Equation 4.4 is evaluated with gm + gmb, the transconductance seen
       from the source of a common-gate stage whose body is held, and also
       with gm alone as the thesis writes it. Both readings are held to
       20%, and each miss has its row, so the reading that fails is kept
       rather than swapped for the one that passes.
     - ``rxbuild check-rin``: both readings in the table, and a row of
       signoff/pending for each miss (``.gm_only`` for gm alone).
     - closed
   * - 2
     - Equation 4.5 is symmetric about D = 0.5: 2 D sin(pi D)/(pi D) is
       (2/pi) sin(pi D), so the computed curve cannot fall past D = 0.5
       while the simulated one does. On the review's decks the D = 0.6
       points missed by 41% to 54% with gm + gmb at four amplitudes.
     - low
     - None to the bench. The misses past D = 0.5 name this cause in their
       rows.
     - Findings from the input-resistance study, row 2.
     - closed
   * - 3
     - 100 pF on each IF node left a bias in the simulated Rin against 1 nF
       or 10 nF: 0.4% to 0.9% at D = 0.4 and 2.3% at D = 0.5, enough to
       decide a point near the bound.
     - low
     - 1 nF on each IF node. The IF ripple falls to 0.3 to 1.2 mV peak to
       peak, and nothing else changes.
     - The short form and the study run with 1 nF.
     - closed

Repairs
-------

Defects found in the library's own output after it was signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 20 6

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - 1
     - The LEF view rx_quad_tub.lef does not load in OpenROAD. ``read_lef`` of
       the kit's technology LEF and then the view stops with LEFPARS-1 on the
       ``;`` after ``MACRO rx_quad_tub`` and discards the macro (ODB-0292).
       lef21 3.0.0-pre.2 writes that semicolon, and its own reader refuses the
       file for the same reason. signoff's lef check passes the file.
     - high
     - Our LEF writer writes the MACRO line again without the semicolon and
       refuses output with no MACRO line or more than one.
     - ``tests/test_lef_openroad.sh`` in ``make test`` loads every committed
       LEF in OpenROAD and fails on any warning or error. Its planted case is
       a copy with the semicolon put back. The view tests read every test
       cell's LEF back through lef21's reader and compare its size, pins and
       obstructions with the cell.
     - closed
   * - 2
     - A device line with m and no mult gives every unit of the device the
       threshold spread of one unit, because the kit's subcircuits scale
       their mismatch by 1/sqrt(l w mult) and never see m. Under the kit's
       tt_mm section, 100 copies of the quad's line (24 units of 12.25/0.25 um)
       spread by 3.315 mV with m alone, against 3.615 mV for one unit, a ratio
       of 0.917 where 1/sqrt(24) is 0.204. The offset samples would read the
       quad's share about 4.9 times too large (3.315 against 0.677 mV).
     - high
     - The SPICE writer and the sizing's instance lines write mult equal to
       m. The same check then gives 0.677 mV against 3.615 mV, a ratio of
       0.187 (-8.3%). Nominal runs do not see mult.
     - ``rxbuild check-mult`` in ``make test`` holds the ratio to 1/sqrt(m)
       within 30%, and tests/test_mult_spread.sh fails a copy of the netlist
       without mult.
     - closed
   * - 3
     - benches/run.sh set no thread count. Under signoff its runs read
       signoff's own start-up file, which sets one thread (a copy of the
       old run.sh printed ``Threads: 1`` for tests/cases/bench/threads.sp
       under ``signoff sim``), but a run outside signoff started ngspice's
       default two OpenMP threads. The gain bench at tt and 0.40 V took
       50.5 s of user CPU in 25.6 s of wall time that way, and 21.8 s in
       21.9 s with one thread. A first repair pointed SPICE_USERINIT_DIR
       at the run folder and so dropped signoff's lines (the kit's HSPICE
       behaviour and ten printed digits among them). In the signoff run that
       followed, the gain moved by up to +0.04 dB at ff_hot and -0.14 dB at
       ss_cold, and VG by -3.9 and +2.7 mV there, while tt, sf and fs agreed
       to the seven digits printed.
     - medium
     - run.sh writes the run folder's .spiceinit from the lines of
       signoff's start-up file and adds ``set num_threads=1`` after them.
       The decks that are run by hand set the thread count in their
       control section.
     - tests/test_run_sh.sh reads ngspice's own thread count from /proc
       through a deck, and fails a copy of run.sh with the thread line
       removed (tests/faults/run_sh_two_threads.patch). It also runs a
       start-up file that sets a marker and two threads, and holds the
       marker kept and one thread used.
     - closed
   * - 4
     - The layout's Wiring section called the LO and IF pins mirrored; the
       pin table did not say the LO is a sine.
     - low
     - Both now state the LEF's heights and the sine.
     - Read against views/qpmixer.lef and the benches' LO sources.
     - closed
