=======================
BIAFAD design notes
=======================

Each note records a design failure met while the converter was built, with
its cause and the fix. The runs named are ``signoff sim signoff/biafad.toml
BENCH --corner tt`` on the design of the time, or, where a note says so, a
staircase run of the whole converter with every node saved (the ``clocked``
deck with ``.save all``), which is not part of the project. Notes 1 to 6
describe the first cut; notes 7 onwards its repairs.

1. Boosters pulled the ladder taps
==================================

The first sampler had one plate-switch booster per tap, 40 in all, each
charging its capacitor's bottom plate from its own ladder tap at the start of
tracking. In the first clocked run at typical the taps dipped by up to 1 V at
every track start and had not recovered at the sampling instant, because a
tap of a 500 ohm string cannot deliver the 0.1 to 0.4 pC that a booster takes
within tracking (``clocked`` run). The codes of the ``ramp`` run were
scattered over the whole range, with 44 codes missing.

The boosters now serve a group of four adjacent taps each (ten in all), and
each charges from a reference pin (VREFN for the three lowest groups, VCM for
the rest) instead of a tap. A plate switch then sees at most AVDD + 0.1 V from
gate to channel, and the ladder carries only the charge of its plates. The
grouping also cut the device count by a third, which matters for the
simulation rate (note 4).

2. Common mode of the floating top plates
=========================================

In hold the joined top plates and the 98 pair gates float, and their common
mode is held only by charge. At the start of hold the fine nodes were kicked
up by up to 0.8 V (a fine node reached 1.87 V on a 1.8 V supply) as the fine
comparators reset; the pair drains rose with them, the floating gates rose
through Cgd, and the undecoupled cascode bias line bounced by 0.2 V. In the
``clocked`` run the top-plate common mode rose by 0.2 V in every hold, the
ladder taps were pulled by the same amount in the next tracking phase, and
the pairs were pushed towards triode.

Three changes were made: the cascode and tail bias lines carry 1 pF of MIM
decoupling each, the cascode line runs at 60 uA instead of 20 uA, and an
anchor ties the joined top plates to the input common mode through a 1 kohm
divider across the input pins during hold. The anchor changes only the
common charge, so the held difference is kept. A residual common-mode rise of
about 0.12 V remains in hold (``clocked`` run after the change). Removing the
fine comparators' tail precharge did not change it measurably. The precharge
was left out, and the comparator's own offset and speed benches have not been
rerun since; the kick path is still to be found.

3. Coarse comparators too slow and too costly
=============================================

The fine comparator (input pair W 44, L 1 for 0.8 mV offset sigma) draws about
82 uA at 100 MS/s, so 17 of them came to 2.5 mW against a budget of 0.25 mW,
and at the coarse common mode (about 1 V) it decides a 2 mV input in 2.3 to
2.7 ns at the slow corners. The coarse comparators need only a few mV of
offset, because the mid-fold redundancy tolerates 3 LSB, so they now use a
separate small comparator (LVT pair W 8, L 0.4, about 15 uA, 4 mV offset
sigma, under 1 ns at 3 mV). Its input capacitance is small, so the replica
gate load of each coarse pair was resized to keep alpha equal to the folders'.
The fine comparators' power remains above its budget line.

4. Simulation rate
==================

The first full-converter runs took 8 s of one core per simulated nanosecond,
which would have made a ramp of 128 conversions a three-hour run. Two causes
were found: the sparse solver spent half the time factoring, and ngspice cuts
the truncation-error tolerance to 1 whenever XSPICE devices (the encoder's
bridges) are present. KLU and xtrtol = 7 in every run, and the grouped
boosters, bring the rate to about 0.9 s per nanosecond at typical (``power``
run, 250 ns in 4 minutes).

5. Folder gain
==============

With a tail of 30 uA the pairs of W·L 30 um2 sit in moderate inversion
(gm/Id about 25), so the neighbours 8 LSB away still carry a third of their
slope, and the fine-signal slope at a crossing is about 5 mV per LSB
(``fold_dc`` run) against the 9.5 mV that a folder gain of 0.7 gives. The
comparator offset, referred through this slope, is then about 0.16 LSB on its
own. Lowering the inversion level at the same area and current, or raising the
loads within the headroom at 1.62 V, is the next step; the zero-crossing row
stays open until then.

6. Clocked fine signals lag the held input
==========================================

The ``clocked`` run compares the fine signals at the end of each hold with the
folder DC sweep at the same held gate voltages. They differ by up to 2.3 LSB,
in a pattern that looks like a lag towards the previous sample, while the
held gates themselves agree with the input to within 0.5 LSB. On the
``overdrive`` run the converter's span is about 8% wider than designed
(codes 3 and 60 at 0.62 V beyond the ends), and the ``ramp`` run misses codes
at both ends. The cause is not found yet; the settling of the pair source and
drain nodes after the common-mode kick of note 2 is the first suspect.

7. Comparators reset at the sampling instant
============================================

The first cut strobed the 17 comparators with CLK itself, so every StrongARM
reset at the CLK fall, the sampling instant. In a staircase run at typical
the fine-node common mode rose from 0.95 V to 1.75 V within 0.4 ns of the
CLK fall and was still 1.29 V at the next strobe, and every fine signal
carried a differential step of 10 to 20 mV through the hold phase. This was
the lag of note 6 and the kick that note 2 could not find.

The strobe now ends at a decided latch, set once all 17 comparators have
decided and cleared while CLK is low, so every comparator resets in
tracking while the folder outputs are shorted. Tracking starts at the latch
or at the maximum delay, whichever comes first, and a comparator still
undecided at the maximum delay keeps its strobe. The ``clocked`` run counts
one strobe and one track start in every period.

8. Floating tail of the fine comparator
=======================================

With the reset moved into tracking, the fine signals still drifted by
about 5 mV through the hold phase in a staircase run with the comparators
held in reset, and settled within 2.5 ns with the comparators removed. The
StrongARM's tail node floated in reset and followed its inputs through
subthreshold current. The tail is now pulled to AVDD in reset, which leaves
the input pair off with no internal node that the inputs see moving. The
pair grew to W 80, L 0.5, with a tail switch of W 24, so that a 2.5 mV input
is decided in 0.41 to 0.67 ns at typical (block bench ``sa_speed``).

9. Floating top plates dragged the pair sources
===============================================

In hold the joined top plates and the 80 pair gates float, and the 40 pair
sources pull them through the gate-source capacitance as they settle. In a
staircase run at typical the sources of the steered pairs took about 3 ns to
settle, against 1.5 ns when the top plates were tied to 1.2 V by an ideal
switch in a diagnostic run. The first cut's anchor, a resistive divider
across the input pins, is replaced by a 16.6 pF capacitor that joins the top
plates in hold through two 45 ohm switches and floats in tracking. It
settles to the hold common mode and holds it while the sources move,
without drawing current from the input pins.

10. Ladder taps kicked by the plate switches
============================================

With 500 ohm units and no decoupling, the plate-switch gates coupled up to
0.5 V into the taps at every sampling instant and every track start, and
pair tap differences drifted by up to 0.4 LSB over ten conversions in a
staircase run at typical. The string now has 100 ohm units (136 uA from the
references), every tap carries 0.5 pF of MIM decoupling, the centre is tied
straight to VCM without a switch, and the ends have power-down switches
(note 16). The pair tap differences then held within 0.04 LSB of each other over
the run.

11. Tails out of saturation
===========================

The tail transistors (W 4, L 2, 0.45 V of overdrive) need their source node
above 0.54 V at ss_cold and above about 0.5 V at typical, while a balanced
pair's source sits near 0.45 V in hold. In a staircase run at typical the
tail currents of the folder slices fell by up to 10 % in hold, each by a
different amount. The tails are now W 10, L 1, saturated down to 0.45 V at
ss_cold.

12. Input switch charge at the hold start
=========================================

As the bootstrapped input switch opens, its channel and gate-overlap charge
lowers each top plate by about 90 mV, and the hold switch and the common-mode
switches take some more as they close. The hold common mode settled 0.14 V
below the input's in the ``clocked`` run at typical, so every pair gate
steps down by about 0.1 V at the hold start. A copy of the input switch as
the hold switch made it worse, because its bootstrap draws its charge from
the floating top plate. Two 140 fF capacitors from the top plates to HLD now
return part of the charge (0.035 V), and the rest is carried in the hold
budget as a common-mode step.

13. Booster leakage in power-down
=================================

In the ``pd`` run at ff_hot the clock block drew 3.96 uA, almost all in the
ten plate boosters, whose gate-drive PMOS devices (L 0.15) sit with the full
supply across them. A diagnostic operating point showed 0.42 uA in one
booster. The three PMOS devices that are off in power-down are now HVT,
which leaves 30 nA in each booster.

14. Interpolator strings against fine-node settling
===================================================

Strings of four folder loads (6.6 kohm a half) raised the least fine-signal
slope from 4.6 to 7.0 mV per LSB in the ``fold_dc`` run at typical, but an AC
run of the folders and interpolator with the comparators' 84 fF inputs gave
a fine-node bandwidth of 238 MHz at a folder output and 171 MHz at a
midpoint, and the fine signals of a staircase run still moved by about
1 mV/ns at the strobe. Strings of two folder loads (3.3 kohm a half) are the
compromise: the fine network settles with about 0.65 ns, and the slope is
what ``fold_dc`` prints.

15. Pair sources too low for the tails
======================================

A balanced pair's source sits one gate-source voltage (0.54 V at typical,
more at ss_cold) below its gates' common mode, which in hold lies about
0.05 V below VCM (note 12). With VCM at 1.0 V the sources of the steered
pairs of a near-end sample settled at 0.39 V in the ``clocked`` run at
typical, below what the tails need. VCM is now 1.1 V (VREFP 1.4 V, VREFN
0.8 V). Boosters on VREFN alone then left the plates of the highest taps
0.15 V above their taps at the sampling instant (``clocked`` run, plate
residual of 11.6 LSB), so the upper seven groups still boost from VCM.

16. Ladder end and bias input off at ss_cold
============================================

The ``fold_dc`` run at ss_cold found 19 of the 63 crossings, the lowest taps
crowded together (T00 at 0.976 V instead of 0.84 V) and the supply current
half of typical. An operating point showed two cut-off switches. The ladder's
lower power-down switch (nfet_01v8, W 120) passes VREFN, 0.8 V, with its gate
at 1.62 V; with body effect at -40 C it is below threshold and dropped 0.67 V
at the ladder current. The IBIAS cut switch (nfet_01v8) passes the 0.8 V of
the input diode and left IBIAS at 1.55 V; the local diode of the x10 stage
(pfet W 20, L 1) needed 1.47 V, which left the x10 device in triode at
0.15 V. The same two faults compressed the lower half of the range in the
ss_cold ``ramp`` and ``clocked`` runs. The lower ladder switch is now an
nfet_01v8_lvt, W 480 (23 ohm at ss_cold, 4 ohm at typical), matched by a pfet
of W 480 at the top (13 and 11 ohm); the IBIAS cut is an nfet_01v8_lvt,
W 8, L 0.5 (15 mV at ss_cold); the bias PMOS are three times wider. In
power-down the two ladder switches have their gates 0.58 V or more beyond
their sources, and the IBIAS switch, at L 0.5, leaks 0.3 nA at ff_hot
(operating points of the single devices). The ``fold_dc`` run at ss_cold then found all 63
crossings, worst error 0.02 LSB, least slope 12.4 mV per LSB.


17. Plate-switch gates low at ss_cold (open)
============================================

After note 16, the ``clocked`` run at ss_cold still left the plates of the
pairs on the highest taps up to 0.29 V from their taps at the sampling
instant after full-scale steps, and 40 mV after 4 LSB steps (plate residual
22.5 LSB). A diagnostic transient of the same deck showed the cause: the
booster of the highest tap group charges its bottom plate from VCM through
an LVT NMOS with its gate at AVDD (0.5 V of drive near VCM) and a PMOS of
W 3, so the
bottom plate reaches only 1.0 V and the gate 2.23 V by the end of a 3.3 ns
tracking phase. A plate switch on a 1.36 V tap with its plate at 1.5 V then
has about 0.1 V of overdrive. Wider pass devices alone lowered the gate in a
single-booster run, so the booster's level shifter and its bottom-plate path
are to be reworked together. The fix is not made yet; the rows it affects
stand in the pending list.

18. A bubble at the bottom of the typical ramp
==============================================

After note 16 the ``ramp`` run at typical gave the codes 0 0 2 1 2 2 at its
start, two bad steps. A transient of the same deck with every fine and
coarse output saved (same simulator settings as signoff) reads F = 1000 0010
at x = 1.0: F6, whose end crossing is due at x = -1, read 1 on a fine
signal of -2.1 mV at the strobe, where the ``fold_dc`` sweep gives -11.8 mV
for the same input. The encoder counts ones, which turns the stray F6 into
a one-LSB step.

Three causes add at the range ends, each found in a transient:

- The fine signals had not settled. The folder DC operating point at the
  held gates of a ``clocked`` sample (every gate voltage read 0.1 ns before
  the strobe) gives fine signals 2 to 4 mV below the clocked ones near
  either end of the range and within 0.5 mV mid-range, at typical; the
  steered pairs' sources overshoot when the hold starts, and the cascode
  nodes carry the error into the hold phase.
- The held gate differences do not scale alike: the sampling factor alpha,
  read per pair from the same run, spans 0.705 to 0.756 at x = 2.3, because
  the pairs' gate charge differs between the tracking and hold states.
- The comparator read its input after the maximum delay had started
  tracking (note 19).

The encoder now takes, for each fine output, the majority of it and its two
neighbours on the ring of the cyclic code (F7 is followed by the inverse of
F0), before it counts ones. A valid pattern is left as it is and a single
stray output two places or more from a run's edge is removed; the
``encoder`` bench checks this at every code (group ``fine_bubbles``). The
``ramp`` run at typical then has no missing code and no bad step
(``signoff sim`` of the ramp at tt, schematic). The settling and alpha
causes remain open under ``r7_shift`` and ``r5_alpha``.

19. Comparators that decide after the maximum delay (open)
==========================================================

The ``ramp`` run prints ``maxdelay_periods = 128`` at every corner: in every
period the maximum delay starts tracking before the decided latch sets. A
diagnostic run of the converter at typical, with every comparator's DONE
output saved (x from -1 to 3, same simulator settings as signoff), gives
these times from the CLK rise, averaged over five periods:

- strobe at half supply 0.41 ns, coarse comparators done by 0.90 ns, even
  fine comparators (folder outputs) by 1.01 ns, odd fine comparators
  (interpolator midpoints) by 1.49 ns;
- maximum delay at 1.00 ns, decided latch at 1.70 ns.

So the odd fine comparators finish after their inputs have been shorted.
At ss_hot the same run gives 2.44 ns for the odd comparators, 1.4 ns for the
maximum delay and 2.75 ns for the decided latch. The cause is the strobe
kick: the W 80, L 0.5 input pair is off in reset (tail at AVDD, note 8), and
when the strobe turns the tail on, its channel forms and draws about
170 fC from each input. The fine-node common mode falls from 1.21 V to
0.73 V at the folder outputs and to 0.63 V at the interpolator midpoints
within 0.1 ns (0.63 V and 0.51 V at ss_hot), which starves the pair. A
comparator left undecided reads its shorted input; in the ss_hot
diagnostics those mostly gave 1, which looks like a -5 mV offset and is
the 6-to-7-code jump at every fold boundary of the ss_hot ramp.

Attempts, each run at the corners named (diagnostic decks with the signoff
simulator settings; ramp codes decoded from the saved comparator outputs
with the encoder's rule, checked against the signoff ``ramp`` at typical):

1. Pair W 60, L 0.5, two 80 fF MIM capacitors from the inputs to the strobe
   that return the channel charge, and a third strobe driver. The
   common-mode dip stopped at 1.05 V at typical and the decided latch set at
   1.21 ns (typical), 1.76 ns (ss_hot) and 1.77 ns (ss_cold). The ss_hot
   ramp fell from 26 missing codes and 11 bad steps to 3 and 3. But the
   ss_cold ramp went from none to 2 missing codes and 41 bad steps: there
   the capacitors return more charge than the pair takes (common mode up to
   1.42 V), the strobe edge takes 0.8 ns with 1.3 pF more on its line, and
   the pair's drain-to-gate kick reversed a 14 mV input of F5. At typical
   the signoff ``ramp`` gave 2 missing codes and 2 bad steps, and the
   ``power`` run 6.86 mW against 6.53 mW (clock generator +0.46 mW). The
   input capacitance in reset rose from 84 fF to 144 fF (``sa_cin``).
   Not kept.
2. Pair W 60, L 0.5, 51 fF return capacitors (W = L = 4.9 um), so that
   less charge is returned than the pair takes at every corner, two 20 fF
   capacitors from each input to the opposite pair drain against the
   drain-to-gate kick, and the third strobe driver. Ramps of 128
   conversions (diagnostic decks, decoded as above): typical no missing
   code and no bad step; ss_cold none and none (as before); ss_hot 4
   missing codes and 4 bad steps against 26 and 11; ff_hot 4 missing codes
   (0, 1, 62 and 63 out of reach, as before). ``power`` at typical
   6.75 mW (comparators 1.25 mW, clock generator 1.78 mW); ``wake`` at
   ss_cold 81 ns; the ``clocked`` run at ss_cold still counts one strobe
   and one track start a period, and its hold common-mode excursion fell
   from 93.8 mV to 52.1 mV. ``compspeed`` at ss_hot now misses all 16
   cases: it places its quarter-LSB inputs from the DC sweep, and the
   clocked crossings sit more than a quarter LSB away (``r7_shift``), so it
   measures that shift rather than the comparators. Kept. The maximum
   delay still comes first in all 128 periods at every corner, but the
   decided latch now sets 0.15 ns after it at typical (median 1.14 ns
   against 0.99 ns) and 0.26 ns after it at ss_hot (1.68 ns against
   1.42 ns), against 0.7 ns and 1.35 ns before; about 0.25 ns of that is
   the decided tree itself. The comparators' speed stays open with
   ``comp_resolve``. The input capacitance in reset is now 134 fF against
   84 fF (``sa_cin`` at typical), which the fine nodes carry in hold. The
   whole signoff run of commit d8117f7 gives the same ramp figures at the
   four corners (``ramp``, schematic).

20. Power at typical
====================

The ``power`` run at typical of commit 8b71d13 gave 6.79 mW against the
limit of 5 mW: folders 2.55 mW, clock generator 1.79 mW, comparators
1.24 mW, bias 0.50 mW, switches 0.36 mW and ladder 0.34 mW. A diagnostic
copy of the same deck (same stimulus and simulator settings, typical, 50 to
130 ns) put a zero-volt source in the supply of each driver group of the
clock generator, of the plate boosters, and of each reset path and output
stage of every comparator. The table below gives the charge each draws in a
period, and its power at 1.8 V and 100 MS/s.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Supply group
     - pC
     - mW
   * - Plate boosters (10, on the clock supply)
     - 3.11
     - 0.56
   * - Strobe drivers (three ginv16)
     - 2.87
     - 0.52
   * - Strobe predrivers
     - 0.46
     - 0.08
   * - Hold drivers (HLD, HLDB and their request)
     - 1.43
     - 0.26
   * - Track drivers (TRK, TRKB and their request)
     - 0.76
     - 0.14
   * - Plate-switch phase and track start
     - 0.57
     - 0.10
   * - Clock gate, decided detector and latch, maximum delay
     - 0.72
     - 0.13
   * - Fine comparators (8): tail precharge
     - 1.91
     - 0.34
   * - Fine comparators: pair drains and neutralization capacitors
     - 2.09
     - 0.38
   * - Fine comparators: latch nodes
     - 0.85
     - 0.15
   * - Fine comparators: output inverters, SR latch and DONE
     - 0.78
     - 0.14
   * - Coarse comparators (9)
     - 1.28
     - 0.23

Binned in 0.2 ns steps over one period, each group draws its charge in
the bursts that charge its own outputs, no burst on a falling output
exceeds 30 fC, and between edges no group draws more than 1 uA. The clock
generator therefore has no shoot-through or static path to remove, and its
share is set by its loads. The strobe line carries about 1.6 pF: the 16
kick-return capacitors (16 x 51 fF, 1.5 pC a period) and the clocked gates
of the comparators. The ``sa_power`` bench gives 63 uW at the strobe pin
of one fine comparator, half of it in the two capacitors. The hold drivers
charge the anchor's return capacitors and the gates of the hold and anchor
switches. Each comparator draws its charge as its nodes are precharged,
and the fine comparator's share follows from the W 60, L 0.5 pair and the
neutralization capacitors. Smaller reset devices in the fine comparator
(MRT W 2, the four X and L reset devices W 1.5) saved 5 uW a comparator
at the strobe pin (``sa_power``) and deepened the strobe dip at ss_hot
from 288 mV to 311 mV (``sa_speed``), so they were not kept. Without
the two pair-drain reset devices a fine comparator drew 16 uW less, but it
then missed the 2.5 mV case after an opposite decision at ss_hot
(``sa_speed``), so they stay.

The one static consumer with slack was the bias stage. Its reference branch
drew 100 uA only to set the gate of the PMOS mirrors. It now draws 20 uA
(MX2 W 8.1, L 2, and MP1 W 12 in two fingers at the former density), and
the tail and cascode lines keep 90 uA and 60 uA. W 8 gave 1% less current
than a fifth of the former W 40 device, because of the width offset. In a
diagnostic of the bias cell with its 44 tails and eight cascodes as loads,
VBN and VCASC stay within 2.7 mV and 6.9 mV of their former values at
tt, ss_hot, ss_cold and ff_hot, and both lines reach 1 mV of their final
values after enable as early as before. The ``power`` run at typical of
commit 83c4df3 gives 6.63 mW, with bias 0.34 mW and every other block as
before (schematic). The ``clocked`` run at ss_hot of the same commit still
counts one strobe and one track start a period, and gives track start at
1.610 ns (1.610 ns on 8b71d13), shift 3.58 LSB (3.55 LSB) and source
settling 3.30 ns (3.29 ns), schematic.

21. Plate-switch gates of the highest taps
==========================================

After note 17, a diagnostic staircase at ss_cold (x = 32 four times, then
4, 60, 4, 60, 4, 60; signoff's header and simulator settings) still left
the highest tap group's booster at 2.23 V at the sampling instant, with
its bottom plate at 1.01 V, and the plates of the pairs on T36 and T39
240 mV above or 47 mV below their taps. The gate settles at about 0.85 of
reference plus AVDD, because the booster capacitor shares its charge with
the plate-switch gates, so a booster fed from VCM cannot give a plate
switch on a 1.36 V tap more than about 0.12 V of overdrive at ss_cold.
Groups 7 to 9 (taps from 1.21 V) now charge their capacitors from VREFP.
Their gates reach 2.54 V at ss_cold and 2.56 V at ss_hot in the same
staircase, and the plates of the same pairs sit within 22 mV of their
taps at the sampling instant. The ``clocked`` run at ss_cold (commit
8b71d13) gives r6_plate 8.95 LSB against 22.8, r4_coarse 1.25 LSB against
3.02, r13_hold_cm 27.4 mV against 52.1, r17_tap_drift 8.2 mV against 38.6
and r25_taps 0.73 LSB against 3.71 (schematic). The ``stress`` run at
ff_hot still gives 2.087 V (r11_stress), because the largest voltage sits
in the input switches.

The remaining plate error is the plate following its top plate through
the plate switch while the input still settles (about 25 uA through
0.8 kohm at the sampling instant at ss_hot), so it falls with the input
time constant and not with the booster. Wider bottom-plate devices (W 12
and 8) and a wider top switch (W 16) brought the gate up 0.3 ns earlier in
a diagnostic at ss_hot, but left the plates at the sampling instant where
they were, and were not kept. They did show why the top plates first move
the wrong way after the track start: the plates return to their taps
0.3 to 0.6 ns after PS rises, after the hold switch has opened, so the
previous sample's charge kicks the free top plates by up to 0.3 V before
the input switches conduct (``trk`` diagnostic at ss_hot).

22. Ladder span from the least alpha (not kept)
===============================================

The ff_hot ramp at commit 05f75b9 spanned codes 2 to 61. A staircase at
ff_hot near both ends read 2 at x = 0 and 61 at x = 64: the converter's
gain against the ladder was 0.92 there, the least alpha of the 40 pairs at
ff_hot (0.677, ``clocked``) against the 0.73 that the ladder was set for.
Ladder ends of 4.65 units (step 12.33 mV at the gates, 18.75 mV times 0.97
times 0.677) let the ff_hot ramp reach 0 and 63, but it then skipped codes
1, 3, 60 and 62 (``ramp`` at ff_hot, commit 8b71d13), and the typical
ramp skipped 3 and 60 (``ramp`` at tt, commit 572c3bc, schematic). Typical ramps cut after 20
conversions with the two spans, the boosters and the bias cell swapped one
at a time, put the loss on the span alone: the first fine transitions
near each end lie 0.5 LSB apart or less with either span, and the
narrower one placed two of them in one ramp step. The ends are back to
2.75 units. Reaching codes 0 and 63 at ff_hot waits for the range ends to
be linear, which note 23 traces.

23. Range ends at the hot corners (open)
========================================

Every ramp shows the same signature near both ends of the range: the first
fine transitions lie 0.5 LSB apart or less. At typical, ramps cut after 20
conversions read F0 to F3 changing at x = 2.0, 2.5, 3.5 and 4.0, and at
ss_hot and ff_hot codes 1, 3, 60 and 62 are skipped (``ramp``). The
comparator-speed bench found the related hold-start error: an input set
during the hold leaves the fine signals 1 to 1.8 mV off their DC values
4.6 ns later, while an input set during tracking matches them within
0.3 mV.

A staircase at ss_hot (four conversions at x = 32, then x from 0.5 to 10,
so taps and hold common mode were not fully settled) compared every pair's
gate difference at the strobe with a linear model of the held charge
(taps from their operating points, alpha 0.755). The pairs that are far
from balance in tracking, slices 0 to 3 at these inputs, sat 10 to 20 mV
from the model, and the pairs near mid-range 0 to 6 mV. In tracking each
gate sits at its tap, so the pairs of the range-end crossings are steered
hard, their on-device in deep triode with the source held at the cascode
node (0.70 V) and the gate at up to 1.34 V. In hold the same pair is near
balance in weak inversion. The charge that the channel gives up stays on
the floating gate, and it is larger the further the crossing lies from
mid-range. This is the first suspect for the range-end compression and
for most of ``r7_shift``, not yet proven. A variant that switched the
folder tails off in tracking (tail switches on TRKB) was tried in the
same staircase: the tails were not back at their current by the strobe,
every fine signal sat 15 to 29 mV positive at x = 4.5, and it was not
kept.

24. Quarter-LSB decisions at ss_hot (open)
==========================================

The ``compspeed`` bench now holds every pair gate through its plate switch
on its own tap line, moves the lines in tracking, and strobes the fine
comparators on their folders with the real clock generator. At ss_hot
(commit e3cd58d) the four even comparators, on the folder outputs, decided
the wrong way on every +1/4 LSB case, so the row read 10 ns; the odd ones
decided in 1.35 ns, and ss_cold passed. The fine signals were settled
before the strobe, within about 0.3 mV of their DC values. During the
strobe edge (0.45 to 0.75 ns after the CLK rise) the fine-node common mode
swings by about 0.25 V, and a fit over 25 cases gave a differential shift
of -0.27 times the signal minus 1.11 mV on the folder outputs, against
1.25 mV for a quarter LSB at ss_hot. The two cascodes of a folder carry
unequal currents, because the offset current sinks into one of them, and
at L 0.15 their output conductance turns the common-mode kick into a
differential one.

Attempts, each a ``compspeed`` run at ss_hot on a variant of commit
e3cd58d (schematic):

1. A dummy of the offset device on the other cascode node: no change.
2. Cascodes of W 40, L 0.3 with the replica of the cascode line at the
   same density: F0 still wrong, the others within 1.46 ns. The typical
   ramp stayed clean.
3. Cascodes of W 60, L 0.45 and replica W 21.6, L 0.45 (commit 14136a4):
   every case resolved, 1.48 ns at ss_hot and 1.33 ns at ss_cold, and the
   typical ramp stayed clean. But the ss_hot ramp (signoff's deck run by
   hand on the same cells) then lost both range ends, 6 missing codes and
   13 bad steps against 4 and 5, with the fine code running backwards
   below x = 4. Not kept, so ``comp_resolve`` stays open at ss_hot until
   the longer cascode has the headroom that the range ends need.

25. The drawn core (open)
=========================

The folder-and-interpolator core is drawn by ``layout/biafad_fcore.tcl`` in
Magic, with every device taken from the kit's generators and every wire
drawn by the script. Each folder is a row of ten pair columns 20 um wide,
an eleventh column for its offset tail and its load at the row's end. A
pair is one diffusion of ten fingers of 30 by 0.25 um, ABBA along its four
drain strips, with a dummy finger at each end whose gate, drain and source
sit on the pair's source, and a substrate tap strip on each side. The
tails, their resistors and their power-down switches form one array under
the pairs of each row. Gate lines come in on metal4 from the bottom edge
for folders 0 and 1 and from the top edge for folders 2 and 3, P and N
mirrored about the column's centre. Each interpolator string stands between
the two loads that it joins, so that the folder lines cross on metal4
instead of climbing the core. The core passes DRC and LVS in its own
configuration, and the planted fault ``offset_tail_on_xa`` fails that LVS.

The first drawing had 34 fingers of 7.5 um a pair. Its extraction held
1,600 devices against 248 in the schematic, and the folder DC sweep ran
seven times slower than on the schematic. With ten fingers of 30 um the
extraction holds 640 devices, and the folder DC sweep gives 63 crossings, a
worst error of 0.080 LSB and a least slope of 6.92 mV per LSB, against
0.081 LSB and 6.99 mV per LSB on the schematic (``fold_dc`` at tt, extracted
and schematic), so the drawn core is right at DC.

Every bench of the converter now simulates the extraction. Magic writes a
device a finger, and ``scripts/merge_fingers.tcl`` joins the fingers that
share all four nets and their length into one device of nf fingers with
the summed width, areas and perimeters, which leaves 220 devices. The
model bins on the finger width and draws mismatch on the whole width, so
the merged device carries the current of its fingers (1.536 mA for four
fingers of 30 um and for one device of 120 um in four fingers, at 0.7 V
gate and 0.6 V drain, tt) and the mismatch of four separate fingers. The
first 120 ns of the typical ramp took 146 s on the schematic, 207 s on
Magic's extraction and 164 s merged (three runs at once, one thread each),
and the whole typical ramp gave the same 21 missing codes and 11 bad steps
merged and unmerged (``ramp`` at tt, extracted, layout of commit 180880c).

On the first extraction the typical ramp missed 25 codes with 10 bad steps.
A clocked staircase at tt (signoff's ramp deck with a staircase input,
x = 1 to 8, 12, 32 and 56 to 63, the fine signals, comparator outputs and
pair gates saved) showed where. Schematic and extraction hold the same gate
differences at the sampling instant, but at the strobe the extraction's are
3.3 to 5 % smaller, from the drawn gate wiring, and the fine signals' hold
transient (the range-end pairs' sources falling about 0.22 V at the tail
current) runs about 0.6 ns later. At the strobe the fine signals near both
range ends are then still 8 to 12 mV from where the schematic has them, and
x = 1 to 6 all read code 6.

Attempts, each judged by the typical ramp on the extraction:

1. Gate straps cut to the fingers they join, A's gates joined 6 um from
   B's, fine-signal lines 2.4 um apart: gate wiring from 24 to 16 fF, P to
   N coupling from 7.2 to 2.6 fF, gate differences 3.3 % low instead of
   5 % (staircase only). x = 1 to 6 still read 6.
2. Metal1 only over the middle 6 um of each source and drain strip, which
   took the pair source's wiring from 50 to 33 fF: 21 missing codes and 11
   bad steps (commit 180880c).
3. The fine lines redrawn. Every folder line ran on metal3 from the bottom
   row to the top edge, 2.4 um from its neighbours, and every midpoint line
   climbed to the top edge as well. With the strings between the loads
   they join, each folder line carries 16 to 23 fF instead of 46 to 50, its
   coupling to its partner falls from 14 to 16 fF to 2 fF, and each
   midpoint carries 1.5 fF instead of 24 to 28. The typical ramp misses
   codes 1, 2, 16, 47, 61 and 62 with 4 bad steps (``ramp`` at tt,
   extracted, commit a491d6f); ss_cold reaches every code with no bad step.

A staircase at tt on the layout of attempt 3 (x = 15.5 to 17.25 and 46.5
to 48.25 in quarter steps, x = 1 to 3 and 61 to 63 in half steps) shows why
code 16 is lost. At x = 16 every fine signal swings up to 14 mV positive
1.5 to 2 ns into the hold and is still falling at the strobe, A0 - B0 by
2 mV per ns and the others by up to 6.5 mV per ns, where at x = 32 none
moves by more than 0.5 mV per ns. At the strobe every crossing near x = 16
therefore lies early, MA7 - MB7 (which ends code 15) by about 1 LSB and
A0 - B0 (which ends code 16) by about 1.25 LSB, so code 16 is narrower
than the half LSB between two conversions of the ramp. Code 47 is the same
event mirrored. The signals did not settle; no threshold moved, since the
extraction's DC crossings lie within 0.08 LSB.

Two diagnostic variants of the extracted netlist, not kept, bound the
cause. With the core's wiring capacitance removed the staircase read x = 1
to 8 as codes 1 to 8, so the devices as drawn are right and the wiring as
a whole is the cause; removing any one class of it (pair sources, gates,
drain lines or fine nodes) moved x = 1 from code 5 to 3. Tails of 45 uA
with loads, interpolator and degeneration scaled to match moved x = 1 to
code 3 at 1.2 mW more.

The hold phase has no margin left for real wiring: the range-end pairs'
sources (note 23, review rows R16 and R28) settle late, and each hold
starts from the previous sample's cascode state (R37). What the extraction
still adds is mostly inside the pair and load cells: 9.2 fF from each drain
line to each pair source along the drain and source strips, about 11 fF on
each fine node from the load cell, and 15 to 22 fF on each gate. The
folder's second cut (tails kept on their pairs, the cascode nodes reset in
tracking, shared drains) has to give the hold that margin; until then
``function_typical`` and ``every_code`` stay open at tt on the extraction.

Three review rows moved when the extraction replaced the schematic
(``clocked`` and ``compspeed``, whole run of commit a491d6f). ``r4_coarse``
reads 3.27 LSB at ff_hot against 1.97 on the schematic. The figure scales
the coarse trip points by the folder pairs' mean alpha, which the drawn
gate wiring lowers from 0.678 to 0.646 there, while the coarse slices are
still schematics with their first estimates, so the outer coarse
boundaries move against the folders. The fix is to give the coarse slices
the same attenuation, by drawing them or by carrying the folders' gate
load in their capacitors; it is not made yet. ``r13_hold_cm`` reads 62 mV
at ss_cold against 25 mV on the schematic; its transient is not traced
yet. ``comp_resolve`` is met on the extraction at both slow corners
(1.38 and 1.42 ns, against 10 ns at ss_hot on the schematic); the even
comparators now decide the right way on a quarter LSB, which no waveform
has been read for yet.
