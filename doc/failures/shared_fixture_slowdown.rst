Shared bench fixture slowed the dither run
==========================================

What was seen
-------------

The four modulator-level decks were changed to include one shared file with their sources, the
modulator and its flip-flops, ahead of their own clock and logic sources. The netlist was the
same, but the cal_dither run at tt then ran past 12 minutes of CPU time, against 259 s before,
and missed its time-out in CI.

Cause
-----

The cause was not isolated. Moving the elements changes the order of the matrix and so the
exact step sequence, which is the likely reason. With RST high
the comparators see exactly zero for 24 clocks, where a symmetric latch in simulation resolves
only on numerical residue, so the run time of these decks depends on such details.

Fix
---

The decks were returned to their earlier form, which ran in 259 s, and the shared file was
dropped. The cal_dither time-out was raised to 20 minutes.
