Clock generator complement skew at ss_cold
==========================================

Seen
----

With an output inverter of 4 um NMOS and 10 um pfet_01v8_hvt, P1 rose 0.20 ns after P1B fell at
ss_cold, while at ff the two crossed within 0.05 ns.

Cause
-----

Each output pair has one edge pulled up by the hvt PMOS and one pulled down by the NMOS. At
ss_cold the hvt PMOS loses more drive than the NMOS, so the rising output lags.

Fix
---

The output PMOS was widened to 14 um and the predriver to 1.5/3 um, so rise and fall of the
output stage match at ss_cold. The worst skew is now 0.09 ns at every corner.
