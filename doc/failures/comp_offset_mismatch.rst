Comparator offset over mismatch
===============================

Seen
----

Over 30 fixed-seed mismatch samples at tt, the threshold of gleak_comp with DEN low spreads from
-0.031 FS to +0.024 FS, a sigma of 0.0140 FS (11.2 mV) about a mean of -0.0007 FS. The mean and
3 sigma reach 0.043 FS, against the 0.025 FS of the comp_offset_mismatch row
(``signoff sim signoff/gleak.toml comp --corner tt --samples 30``, schematic). The dither of each
sign stays between 0.202 FS and 0.205 FS in every sample, and the schematic threshold is
0.0001 FS.

Cause
-----

The latch pair and its cross-coupled devices are small, and the preamp gives them little gain at
the strobe. Its nfet_01v8_lvt pair is 4 um by 0.15 um and its diode loads pfet_01v8_lvt at 1 um by
0.35 um, a gain of about gm of the pair over gm of the loads. A copy of the comparator with the
pair and the loads each four times wider gave a worse spread, a sigma of 0.021 FS and 0.065 FS
for the mean and 3 sigma, and a dither of only 0.133 FS, over the same 30 samples. The wider
devices load the preamp outputs and the hold nodes, so less of the input has reached the latch
1.5 ns after the hold, and the offset of the latch dominates.

Fix
---

Not made yet, and listed in the pending list. Widening the preamp alone does not help. The
preamp needs more gain at the strobe (longer or weaker loads within the ss_cold headroom), or the
latch pair needs more area, and the dither rows must still hold after either change.
