Stage-2 common-mode step below its window on the extraction
===========================================================

Seen
----

With gleak_integ2 drawn and its extraction simulated, cm_step2 at tt printed none of cm_decay,
cm_settle_clocks and cm_overshoot_pct, so cm_decay2, cm_settle2 and cm_overshoot2 were not
measured. The error held on CC before the first refresh was 39.5 mV, against 48.6 mV on the
schematic with its wire loads, and the deck accepts 40 to 60 mV only.

Cause
-----

The kick lifts the outputs by vkick Cb / (2 CC), and capacitance between CMC and the outputs adds
to 2 CC. The extraction puts 9.2 fF between CMC and OUTP and 1.7 fF between CMC and OUTM, 20 % of
the two 27.7 fF units, which the schematic did not have. Most of it lies in the channels of the
CMFB switch rows, where the CMC track runs beside the OUTP track. Stage 1 met the same effect and
took a larger kick.

Fix
---

The deck kicks 0.115 V instead of 0.1 V. The extraction then holds 45.4 mV at tt, 45.7 mV at ss,
46.2 mV at ss_cold and 43.9 mV at ff, and the schematic with its wire loads 55.8 mV at tt, with
cm_settle_clocks 5.10 to 5.29 on the extraction and 5.70 on the schematic. The rows and their
bounds are unchanged.
