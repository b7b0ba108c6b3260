Offset estimate saturating inside the cal bench's sweep
========================================================

What was seen
-------------

After the bias generator was redrawn, the sign-off run of commit 0579b83 gave
cal_offset_residual = -1.14 mV at ss_cold, against +-1 mV,
where the run of commit 73c0325 had given -0.57 mV. cases.txt put it at the sweep's far end,
-21.45 mV of loop input, with -0.69 mV at -21.00 mV and at most -0.54 mV everywhere else.

Cause
-----

The sweep runs the loop input over +-(3 sigma + c0), so its negative end puts the OTA offset at
-(3 sigma + 2 c0). The 30 mismatch samples of the redrawn core give sigma = 5.57 mV at ss_cold
(4.55 mV before, a new draw of the same seeds), so that end lay at -26 mV of offset, past the
+-25 mV of the 12-bit offset word (LSB 2^-16 FS), which saturated.

Fix
---

The offset word is 13 bits, +-50 mV. The logic bench takes its saturation cases at +-0.08 FS
(+-64 mV) and reads 4095 and -4096 there. In the sign-off run of commit 48ad59e the offset left
after wake-up is at most 0.54 mV at every corner and loop input.
