Summing nodes stranded high during reset
========================================

What was seen
-------------

The first stage-1 loop bench at ss (105 C) found the summing nodes at 1.06 V
after 13 clocks of reset, instead of VCMI (0.5 V). The feedback factor then
rose from 0.65 to 0.98 between 300 kHz and 5 MHz, and the loop gain showed a
doublet.

Cause
-----

At power-up the output common mode climbs from near ground to VCM as the
switched-capacitor CMFB converges, and the floating summing nodes follow it
through Cf. Only the charge that Cs brings back from VCMI in each phi2 pulls
them down again. The bench held DP and DM low during reset, so the Cs bottom
plates floated in phi2 and Cs moved no charge. The summing nodes stayed near
1.06 V, where the NMOS top-plate switch is almost off at ss.

Fix
---

Every bench now drives a decision in each phi2 of the reset, as the comparator
does at v1 = 0. Cs then refreshes the summing-node common mode to VCMI within
a few clocks. In the modulator the comparator keeps deciding during reset, so
no change to the cell was needed.
