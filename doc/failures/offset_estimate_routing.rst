Offset estimate with a multiplier
=================================

What was seen
-------------

The first offset estimate of gleak_digital kept two triangle-weighted sums, one of Y1 and one of
the correction's Y2, and combined them with the final k through a 12 by 24 bit multiplier on the
last clock of cal. The stock flow (``make flow``, the tree before commit 4957831) placed it, but
the detailed router still had 4 violations after 46 of its 64 iterations, about 18 minutes into
the run, where the flow without the estimate routes clean in about 8. The run was stopped there.

Cause
-----

The multiplier's partial-product array added several hundred XOR and adder cells in one dense
block at 45 % utilization of a core sized for the smaller design. A multiplier used once a
wake-up is also more than the estimate needs.

Fix
---

The estimate now averages Yc itself, which already carries the correction with the k of each
clock, so no multiplier is needed. Two accumulators form the triangle: ramp sums Yc and ramp_sum
sums ramp, and at the window's midpoint 2048 ramp - ramp_sum turns the falling weights of the
first half into rising ones (doc/logic.rst). The flow then routed with no violation in 257 s on
its own and in 242 to 311 s in the sign-off and CI runs, with 0.12 ns of hold slack and 36.26 ns
of setup slack.
