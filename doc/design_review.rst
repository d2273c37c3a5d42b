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
     - open
   * - 2
     - Device ro set the output resistance (15.9 kohm implied by the bandwidth
       line). With g1 of 1.3 to 1.6 mS the gain is 23 to 26 dB, and the -35 and
       -30 dBm IIP3 runs swing 150 to 420 mV on each IF node and clip.
     - high
     - A matched xhigh_po load pair sets the gain, budgeted as
       G = (g1/I_avg) V_RL/2.
     - gain and iip3 benches at five corners, with the peak swing of each IF
       node printed.
     - open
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
       and the IBIAS source (least 348 mV on the quad, doc/sizing.md), with
       unit tests just inside and past the bound. The bw run does not exist
       yet.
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
     - open: the sizing code gives 10.2 mV at tt and 14.5 mV at ss_cold for
       WL = 75 um2 (doc/sizing.md). The 40-sample run does not exist yet.
   * - 5
     - An lvt diode needs about 0.54 V for 2 uA at W = 10 um at ss_cold. The
       ideal IBIAS source lifts its pin above the 0.4 V rail and no run fails.
     - medium
     - Every bench prints the IBIAS pin voltage, and a [[goal]] holds it between
       0.1 V and VDD - 0.1 V at every corner.
     - The IBIAS goal at five corners.
     - open: the lower bound cannot hold with the LO-driven replica (finding 4
       of the sizing code)
   * - 6
     - A native common-mode sense pair with its gates at 0.20 V needs drains
       above 0.39 V at tt and 0.51 V at ff_hot, which is above the rail. In
       triode its gain of 1.4 to 3.4 uses up the common-mode window.
     - high
     - No common-mode loop in the first release. The replica and R_L set the IF
       common mode open-loop, and a [[goal]] bounds it to 0.05 to 0.20 V.
     - The IF common-mode goal, printed by the gain bench at five corners.
     - open
   * - 7
     - With about 0.1 pF on VG, the common-mode loop crossed unity at 350 to
       890 MHz against a common-mode pole near 20 MHz, with 1 to 3 degrees of
       margin. Every transient started with the loop at its rail.
     - high
     - The loop is removed (row 6) and VG is decoupled by native MOS capacitors.
       Every bench starts from a settled point and prints the drift of VG and of
       the IF common mode.
     - The drift figures of every bench.
     - open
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
     - open: measured at the first layout in doc/ci_budget.md, where a 1 us
       run on the extracted quad costs 126 s of CPU against the 20 s planned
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
     - open, not built yet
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
     - open, not built yet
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
     - open, not built yet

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
     - ``rxbuild check-fit`` in ``make test``, with tests/cases/sizing/ekv_misses.txt.
     - open

Review of the sizing
--------------------

The sizes of doc/sizing.md and rows 1 to 4 of the sizing code's findings change
the plan's budgets, so they were given, with the requirements and the plan
alone, to a reviewer who had no part in them. The reviewer worked by hand
calculation and found the supply current, the gain floor, the offset limit, the
IF bandwidth (a pole near 90 MHz at ss_cold) and the dropped VG lower bound
sound, and showed five faults.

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
     - open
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
     - open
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
     - open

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
