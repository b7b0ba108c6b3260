Comparator sampling gain from switch charge
===========================================

Seen
----

The first cut sampled each input with a low-threshold transmission gate of
1 um (NMOS) and 2 um (PMOS) onto a held node of about 28 fF. In a tt
transient of the schematic, 10 mV differential was held as 11.08 mV, a gain
of 1.108, with the common mode lifted by 9 mV.

Cause
-----

At the fall of P1E both devices release their channel charge onto the held
node. The NMOS charge falls and the PMOS charge rises as the input rises, so
both move the held voltage the same way and the error tracks the input. The
dither threshold, measured at the input, would have read 10 % low.

Fix
---

Both devices are 0.42 um wide, the smallest the kit allows. The same run then
gave a gain of 1.025. The held node still tracks easily within phi1. Its
time constant for a 0.3 V step from a stiff source was 0.96 ns at ss_cold in
the schematic.
