Clock generator early phases unequal
====================================

Seen
----

P1E led P1 by 1.63 ns while P2E led P2 by 1.26 ns at tt, with the same delay chain in both
phases.

Cause
-----

The strobe delay hangs on the end of the phase 1 early delay chain, and its gate capacitance
slowed only that chain.

Fix
---

A dummy inverter of the strobe chain's size loads the phase 2 chain the same way. The two early
phases now differ by 0.05 ns at tt.
