=======================
BIAFAD design notes
=======================

Each note records a design failure met while the first cut was built, with
its cause and the fix. Figures name the run that showed them.

1. Boosters pulled the ladder taps
==================================

The first sampler had one plate-switch booster per tap, 40 in all, each
charging its capacitor's bottom plate from its own ladder tap at the start of
tracking. In the first clocked run at typical the taps dipped by up to 1 V at
every track start and had not recovered at the sampling instant, because a
tap of a 500 ohm string cannot deliver the 0.1 to 0.4 pC that a booster takes
within tracking. The codes of the first ramp run at typical were scattered
over the whole range.

The boosters now serve a group of four adjacent taps each (ten in all), and
each charges from a reference pin (VREFN for the three lowest groups, VCM for
the rest) instead of a tap. A plate switch then sees at most AVDD + 0.1 V from
gate to channel, and the ladder carries only the charge of its plates. The
grouping also cut the device count by a third, which matters for the
simulation rate (note 4).

2. Common mode of the floating top plates
=========================================

In hold the joined top plates and the 98 pair gates float, and their common
mode is held only by charge. The fine comparators precharge their tails at
reset, which kicks the fine nodes up by several hundred millivolts; the kick
reached the pair drains through the cascodes and the floating gates through
Cgd, and the undecoupled cascode bias line bounced with it. In the clocked run
at typical the top-plate common mode rose by 0.2 V in every hold, the ladder
taps were pulled by the same amount in the next tracking phase, and the
pairs were pushed towards triode.

Three changes were made: the cascode and tail bias lines carry 1 pF of MIM
decoupling each, the cascode line runs at 60 uA instead of 20 uA, and an
anchor ties the joined top plates to the input common mode through a 1 kohm
divider across the input pins during hold. The anchor changes only the
common charge, so the held difference is kept. A residual common-mode rise of
about 0.12 V remains in hold (clocked run at typical after the change); the
comparator kickback itself is still to be reduced.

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
boosters, bring the rate to about 0.9 s per nanosecond at typical.

5. Folder gain
==============

With a tail of 30 uA the pairs of W·L 30 um2 sit in moderate inversion
(gm/Id about 25), so the neighbours 8 LSB away still carry a third of their
slope, and the fine-signal slope at a crossing is about 5 mV per LSB (folder
DC sweep at typical) against the 9.5 mV that a folder gain of 0.7 gives. The
comparator offset, referred through this slope, is then about 0.16 LSB on its
own. Lowering the inversion level at the same area and current, or raising the
loads within the headroom at 1.62 V, is the next step; the zero-crossing row
stays open until then.
