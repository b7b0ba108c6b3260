Clock generator gap spread across corners
=========================================

Seen
----

The first schematic of gleak_clkgen used delay inverters with pfet_01v8_hvt at L = 0.5 um and
took P1E and P2E from the phase request through a transmission gate. In the clkgen testbench
the gap ran from 1.01 ns at ff to 2.08 ns at ss_cold, a ratio of 2.06, wider than the 2 to 4 ns
window can hold wherever it is centred.

Cause
-----

Two things added up. The hvt PMOS is the most corner-sensitive device of the kit at 1.7 V and
-40 C, and it set half of every delay stage. The early phase also skipped the NAND that forms the
late phase, so P2E rose about 0.2 ns ahead of P2 and the gap taken to the earlier of the two was
shorter by that much.

Fix
---

The delay inverters use pfet_01v8 at L >= 0.25 um (allowed by the leakage rule), which tracks the
NMOS more closely and brings the spread of one stage from 1.69 to 1.57 between ss and ff. The
early phase now passes through a NAND with one input tied high, a copy of the late phase's NAND,
so P1E and P1 rise together. The gap then spans 2.34 to 3.57 ns over the four corners.
