Stage-1 settling window past the end of phi2
============================================

Seen
----

Once the estimated wire loads left the stage-1 schematic, integ1_step gave 491 ns at tt against
35.7 ns before. The last crossing of the 0.5 mV band came at 3131.7 ns, after the instant at
which the final value is read (3130.86 ns).

Cause
-----

The run ends at 3131.86 ns, inside the falling edge of P2E. Its charge kick moved v1 by more than
0.5 mV within that last half nanosecond once the output and summing nodes lost their 30 fF and
20 fF of wire load, and the band search took the kick as the last departure. It is the start of
the next phase, not settling.

Fix
---

The band search ends where the final value is read. With that window the schematic without wire
loads settles in 34.8 ns at tt, 44.3 ns at ss and 33.8 ns at ff.
