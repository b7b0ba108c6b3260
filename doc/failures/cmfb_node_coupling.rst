CMFB control node coupled to one output
=======================================

Seen
----

The extraction of gleak_integ1 put 12.9 fF between CMC and OUTP and 2.9 fF between CMC and OUTM.
The first extraction of gleak_integ2 showed the same, 9.2 fF against 1.7 fF. The CMFB senses the
output common mode through two equal CC units on CMC, so an extra 10 fF on one side, about a
fifth of a CC unit, makes it sense part of the differential output as common mode.

Cause
-----

Each channel orders its unpaired nets alphabetically between the P and M pairs. CMC sorts first,
so in the channels above the CMFB switch rows its track lay next to the OUTP track and far from
the OUTM track.

Fix
---

A ``centred`` table in the cell scripts puts CMC in the middle of the unpaired nets of every
channel, with an empty slot where their count would leave it off centre. The extraction then
gives 2.98 fF to OUTP and 2.95 fF to OUTM in gleak_integ1, and 2.0 fF and 1.7 fF in gleak_integ2.
CMC lost about 14 fF to VBP and gained about 15 fF each to VCM and VDD, which moved the stage-1
clocked output common mode by about -5 mV at every corner (integ1_cm_clocked, -19.3 mV at ss
against +-25 mV, in the CI run of 707d4cc). Both integrator configurations pass with it.
