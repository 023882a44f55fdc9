=========================
BIAFAD design review
=========================

1. Findings and their tests
===========================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
A second review of the plan added case S1. Every fix below is in the
converter as built, except that of S1, which is still open. The last column names the bench and the row of
``signoff/biafad.toml`` (or of the locked limits) that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Ten alternately cross-connected pairs leave a folder output one tail
       current off centre, so at slow and 85 C most fine signals never cross
       zero.
     - every_code, ramp rows
     - One tail-matched offset current into one load of each folder, and an
       end pair beyond each end of the range.
     - ``fold_dc`` at every corner (rows ``r1_crossings``,
       ``r1_error``); ``ramp``.
   * - R2
     - Three coarse comparators give four states for four fold periods, so a
       boundary comparator that trips early aliases two periods.
     - ramp and SNDR rows
     - Boundary comparators at x = 0, 16, 32, 48, 64 and mid-fold comparators
       at 8, 24, 40, 56; p = m - MSB near a boundary, p = b - 1 elsewhere.
     - ``encoder`` bench, every coarse trip point moved by +3 and -3 LSB
       (``logic_bench``).
   * - R3
     - Folding continues past the range ends, so inputs just outside alias to
       codes inside it.
     - function rows
     - Range comparators at 0 and 64 and a clamp at both ends.
     - ``encoder`` sweep from x = -12 to 76 with the null-input MSB forced
       both ways; ``overdrive`` at every corner (row ``r3_overdrive``).
   * - R4
     - A coarse pair loaded only by a small comparator has a larger alpha than
       a folder pair, which moves its trip point by several LSB.
     - every_code, ramp rows
     - Each coarse pair carries a replica of a folder pair's gate load. A MOS
       replica with drain and source tied proved too nonlinear near
       threshold (trip points 15 to 21 LSB off in the clocked run at
       typical), so the replica is a MIM capacitor of the folder gate's size
       less the coarse comparator's input.
     - ``clocked`` at every corner prints every coarse trip point (row
       ``r4_coarse``).
   * - R5
     - With 250 fF capacitors alpha is about 0.7 and the neighbours' pull at
       85 C raises the zero-crossing error to 0.23 to 0.30 LSB.
     - zc_sigma
     - About 400 fF capacitors, a 15 ohm bootstrapped switch, comparator
       offset sigma of 0.9 mV or less.
     - ``zc`` (``zc_sigma``); ``clocked`` prints alpha of every pair (row
       ``r5_alpha``); ``fold_dc`` prints the slope at every crossing (row
       ``r5_slope``).
   * - R6
     - A transmission-gate plate switch at a mid tap has no overdrive at slow,
       -40 C and 1.62 V, so plates keep part of the previous sample.
     - every_code at slow corners
     - NMOS plate switches with gates boosted to their tap plus AVDD. Boosters
       drawing their charge from the ladder taps pulled the taps by up to
       1 V, so ten boosters now serve four taps each and charge from the
       VREFN and VCM pins, which keeps every plate switch within AVDD + 0.1 V
       of its channel.
     - ``clocked`` at ss_cold and ss_hot prints the worst plate residual at
       the sampling instant (row ``r6_plate``).
   * - R7
     - Eight large drains load each fine node, and the drain swing reaches the
       floating gates through Cgd, moving crossings in a pattern that a DC
       sweep cannot see.
     - model_agreement, SNDR
     - A common-gate cascode per folder output, and a switch that shorts each
       folder output pair during tracking.
     - ``clocked`` compares the held fine signals with the DC sweep at every
       corner (row ``r7_shift``).
   * - R8
     - A fixed track-start delay spreads over corners, so tracking can start
       before a slow comparator has decided.
     - every_code at slow corners
     - Tracking starts when all 17 comparators have decided, or at a maximum
       delay; the shorted outputs take an undecided comparator's input to
       zero.
     - ``compspeed`` at ss_cold and ss_hot with the real clock generator
       (``comp_resolve``).
   * - R9
     - Large matched tails put 10 to 22 pF on the bias line, and a wake figure
       of "first good code" passes when the held code happens to match.
     - wake
     - Degenerated tails with small devices, a bias stage with 90 uA and
       60 uA lines, and a wake figure taken to the end of the last
       conversion outside 1 LSB.
     - ``wake`` with the input 8 LSB or more from the reset code and the held
       code, EN at three phases of CLK (``wake``).
   * - R10
     - The bias diode keeps drawing IBIAS in power-down, and a clocked encoder
       on the same supply draws tens of microamperes unseen by d_cosim.
     - pd_current
     - IBIAS cut by the macro and counted; the encoder on its own DVDD with
       its clock gated by EN.
     - ``pd`` with CLK running and IBIAS from a source on AVDD
       (``pd_current``).
   * - R11
     - A device that discharges the bootstrap capacitor in power-down sees
       about 3.3 V.
     - reliability
     - The sampler parks in hold with its capacitors charged.
     - ``stress`` at ff_hot (row ``r11_stress``).
   * - R12
     - CI time rests on an unmeasured simulation rate.
     - CI time
     - The rate was measured on the first full runs (about 0.9 s of one core
       per simulated nanosecond at typical, after KLU and xtrtol = 7).
     - CPU times in section 5 of the BIAFAD overview.
   * - S1
     - Tracking starts after the comparators decide, so its length, and the
       residual of a full-scale step at the sampling instant, follow the
       previous decision: a signal-dependent error at 45 MHz that a ramp
       cannot show.
     - SNDR at 45 MHz
     - Not fixed yet. The residual of alternating near-full-scale samples,
       measured with the real clocks, is 5.8 LSB at ss_hot and 1.5 LSB at
       typical (``clocked`` runs of ``signoff sim``), so the case holds.
       Budgeting the input and plate resistances in series, and a track
       start that does not follow the decisions, are the fixes to be made.
     - ``clocked`` at every corner (row ``s1_residual``, open).

2. Review of the first cut and of the revised plan
==================================================

The first converter was read as netlists and waveforms, and the revised plan
once more by a reviewer who had no part in it. The table below gives each
finding, its fix in the converter as now built, and the row that covers it
at every corner. Rows named in lower case are in ``signoff/biafad.toml``;
``every_code``, ``function_typical``, ``function_corners``, ``pd_current`` and
``power`` are the locked rows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The comparators reset at the CLK fall, the sampling instant, and
       their internal nodes kick the fine nodes by 0.6 V through the hold
       phase.
     - every_code, function rows
     - The strobe ends at a decided latch, so every comparator resets in
       tracking while the folder outputs are shorted (design notes, 7). The
       fine comparator's tail is pulled to AVDD in reset, so no node inside
       it moves in hold (design notes, 8).
     - ``clocked`` prints the fine-node common-mode excursion over the last
       3.3 ns of hold (row ``r13_hold_cm``).
   * - R14
     - The fine nodes settle with about 3 ns against 0.8 ns, and the bias
       lines move every cycle.
     - every_code, r7_shift
     - Interpolator strings of two folder loads, which settle the fine
       network in about 0.65 ns with the comparator inputs (84 fF each in
       reset then, 134 fF since design notes, 19), and tails that stay
       saturated in hold (design notes, 11).
     - ``clocked`` prints the fine signals' motion over the last ns before
       the strobe; the shift against the DC sweep sums it (row ``r7_shift``).
   * - R15
     - The interpolator strings load the folders and cost slope.
     - zc_sigma
     - Strings of two folder loads instead of one; four loads gave more
       slope but settled with about 1.2 ns, which R14 cannot afford.
     - ``fold_dc`` (row ``r5_slope``); ``zc``.
   * - R16
     - The sources of steered pairs move by up to 0.25 V at the hold start
       and slew at the tail current.
     - every_code, function rows
     - The hold common-mode capacitor keeps the gates from following the
       sources (design notes, 9), the tails stay saturated down to 0.45 V,
       and VCM is raised to 1.1 V for tail headroom.
     - ``clocked`` prints the latest time at which a source comes within
       2 mV of its hold level (row ``r16_source``). Every row now runs on
       the extracted core, where the same settling runs about 0.6 ns
       later and the typical ramp misses codes 1, 2, 16, 47, 61 and 62
       (``ramp`` at tt, extracted, design notes, 25).
   * - R17, R20, R25
     - The ladder is an RC line spanning several conversions; the plates
       pull it every cycle, and the ramp starts before it settles.
     - every_code, r6_plate
     - A 100 ohm string with 0.5 pF on every tap, symmetric about a centre
       tied straight to VCM (design notes, 10). The ramp starts after 20
       conversions. The boosters of the three highest tap groups charge
       from VREFP, so their plate switches keep their overdrive at ss_cold
       (design notes, 21).
     - ``clocked`` prints each pair's plate difference against its taps
       (row ``r6_plate``), each pair's tap difference against the ladder's
       DC value (row ``r25_taps``) and the taps' common-mode drift over the
       last ten conversions (row ``r17_tap_drift``).
   * - R18, R24
     - The held difference carries the previous sample through the input
       time constant; a switch fast enough costs power.
     - every_code, SNDR, power
     - Input switch of W 160 with a 5 pF bootstrap capacitor (6.6 ohm and
       0.57 ns at ss_hot on its block bench), coarse capacitors of 150 fF.
       The residual of a step is a memory of the previous sample, not a
       gain, so the ladder span follows the lowest alpha alone. A span set
       from the least alpha at ff_hot was tried and not kept (design notes,
       22). Open: the plates return to their taps after the hold switch
       opens, which kicks the free top plates toward the previous sample
       (design notes, 21).
     - ``clocked`` (row ``s1_residual``); ``power`` prints the switches'
       share (row ``r24_switch_power``).
   * - R19
     - The common-mode anchor is a resistive divider across the input pins.
     - SNDR, input load
     - The divider is gone; the hold common-mode capacitor draws no current
       from the input pins.
     - ``power`` prints the input-pin current in hold in phase with the
       input, which a conductance at the pins would draw and the open
       switch's capacitance does not (row ``r19_input_hold``).
   * - R21
     - Power-down draws 5.5 uA at ff_hot.
     - pd_current
     - HVT devices in the boosters, L 0.18 PMOS devices in the input
       switches (design notes, 13).
     - ``pd`` at ff_hot prints each block's share (``pd_current``); the
       planted fault ``booster_standard_pmos`` puts standard PMOS back in
       the boosters and must fail it.
   * - R22
     - A strobe that ends when all have decided clears its own cause and
       strobes again.
     - power, every_code
     - The decided latch is cleared only by CLK low.
     - ``clocked`` counts strobes and track starts in every period (rows
       ``r22_strobes``, ``r22_tracks``).
   * - R23
     - A reset at the maximum delay would drop an undecided comparator's
       decision.
     - every_code at slow corners
     - The maximum delay starts tracking and leaves the strobe alone; an
       undecided comparator keeps evaluating until it decides or CLK falls.
       Open: the maximum delay still comes first in every period at every
       corner. The strobe kick starved the comparators; capacitors that
       return it and neutralize the drain kick bring the decided latch
       within 0.15 to 0.26 ns of the maximum delay (design notes, 19).
     - ``ramp`` prints how many periods the maximum delay ended
       (``maxdelay_periods``); ``compspeed``, the fine comparators on their
       folders with the real clock generator, prints the slowest quarter-LSB
       decision of either sign (``comp_resolve``).
   * - R26
     - The input switch's charge lowers the hold common mode below the
       input's.
     - R16, R17
     - Two 140 fF capacitors from the top plates to HLD return part of it;
       the remaining step is carried in the hold budget (design notes, 12).
     - ``clocked`` prints the hold common mode against the input's
       (``hold_cm_offset_mv``); ``r16_source`` carries the step.

3. Review of the corner repairs, the revised folder plan and a fast input
==========================================================================

A third reading of the converter, of its revised folder plan and of a fast
input found the cases below. None is fixed in the converter as now built.
They belong to the folder's second cut (R27, R28, R32 to R34, R37) and to the
tracking and power work (R29 to R31, R35, R36, R38). The last column names
the row that prints the figure today, or says that no run covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - At ss_hot and 1.62 V the folder stack has no headroom; the weak
       cascodes leave the fine signals moving by about one LSB per ns at
       the strobe.
     - every_code, function_corners, comp_resolve, zc_sigma
     - Open. Matched sources carrying part of the loads' current, longer
       saturated cascodes, shared drains.
     - ``ramp``, ``compspeed``; no headroom row yet.
   * - R28
     - Clocked crossings near the range ends are out of order at ss_hot.
     - every_code, r7_shift, r16_source
     - Open. Every pair's hold starts from the same state.
     - ``clocked`` (``r7_shift``, ``r16_source``); ``ramp``.
   * - R29
     - The first conversion after a large step is wrong by about 4 LSB at
       the slow corners.
     - SNDR near 45 MHz
     - Open. Plate switches close while the hold switch still joins the
       top plates (R36).
     - ``clocked`` (``s1_residual``, 4.45 LSB at ss_cold on the extracted
       core).
   * - R30
     - Power is 6.64 mW at tt; the clock generator draws 1.80 mW.
     - power
     - Open. Drivers and boosters sized to their loads, comparator tail
       precharge lowered.
     - ``power`` (``power``).
   * - R31
     - CI time.
     - CI
     - The extracted core is capacitance only and its fingers are merged;
       the two configurations run side by side.
     - The wall time of the clean-clone rehearsal in the README (4602 s).
   * - R32
     - Current sources of five tail currents a side would sit in triode and
       shunt the loads.
     - zc_sigma, every_code
     - Open. One and a half tail currents a side, matched to 0.3%.
     - No run yet (no sources are built).
   * - R33
     - A tail steered away in tracking leaves its source floating and
       carries the previous sample into the hold.
     - r16_source, r7_shift, every_code
     - Open. Each tail stays on its pair in tracking.
     - ``clocked`` (``r16_source``); no alternating-step run yet.
   * - R34
     - The StrongARM's input channel pulls each fine node down by about
       0.26 V at the strobe.
     - comp_resolve
     - Open. Tail precharge only as high as the inputs need, cancellation
       sized to the channel charge.
     - ``compspeed`` (``comp_resolve``); no strobe-dip headroom row yet.
   * - R35
     - Without the boosters' and precharge's excess the shares still add
       to 5.41 mW.
     - power
     - Open. Tails kept at 30 uA; clock generator and boosters to about
       0.6 mW.
     - ``power`` (``power``).
   * - R36
     - The returned top-plate charge leaves 0.19 LSB after a full-scale
       step.
     - s1_residual, SNDR near 45 MHz
     - Open. The hold switch opens 0.5 ns after the plate switches close.
     - ``clocked`` (``s1_residual``).
   * - R37
     - At ss_cold each hold starts from a cascode-node state that differs
       from sample to sample.
     - SNDR near 45 MHz, every_code on a moving input
     - Open. The cascode nodes' difference reset in tracking.
     - No fast-input run yet.
   * - R38
     - Folder and coarse paths sample about 0.15 ns apart at ss_cold.
     - SNDR near 45 MHz, coarse correction
     - Open. Equal R × C for every plate switch.
     - ``clocked`` (``r6_plate``); no skew run yet.
