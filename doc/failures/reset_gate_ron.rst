Stage-1 output reset gate too small
===================================

What was seen
-------------

The switch bench at ss_cold gave 2.1 kOhm for the OUTP to OUTM reset gate
(lvt NMOS 4 um, lvt PMOS 8 um), which with Cf1 (2.2 pF at that corner) is
4.4 ns, over the 3 ns rule.

Cause
-----

The gate was sized like the stage-2 gate, whose Cf2 is half as large. At 0.9 V
both halves of a transmission gate work near threshold at ss_cold.

Fix
---

The stage-1 reset gate was doubled to 8 um and 16 um, which gives 0.98 kOhm
and 2.2 ns there.
