Ccal against Cs1 from chained steps
===================================

What was seen
-------------

The ratio1 bench was extended to measure c0, the CAL imbalance, from a CAL step pair run straight
after its DAC step pair. Over 30 fixed-seed mismatch samples at tt on the extracted core, Ccal/Cs1
read a relative sigma of 0.44 %, and its samples correlated with the OTA's offset (-0.87).

Cause
-----

The CAL pair started from v1 where the DAC pair left it, moved by the OTA offset (about 5 mV
sigma). The leak times that start added a term that follows the offset, not the capacitors.

Fix
---

A second reset runs between the two pairs, with CAL high from one clock before its end, so that
both pairs start from v1 at zero. The same 30 samples then read 0.22 % with a weak correlation
(0.29), and the row cal_ratio holds it.
