Comparator dither lost to the drawn wiring
==========================================

Seen
----

With the latch nodes shielded, the extracted comparator at tt gave threshold shifts of only
0.041 FS with DITH high and 0.049 FS with DITH low, against 0.16 to 0.24 FS for rows
comp_dither_pos and comp_dither_neg and 0.206 FS on the schematic (comp bench). A transient of
the same extraction with DEN and DITH high left the P-side dither plate at 0.92 V when the strobe
came, 1.5 ns after P1E falls, and SEL rose 1.2 ns after P1EB instead of the schematic's 0.24 ns.

Cause
-----

The dither select was sized for the 5 fF wire loads of the schematic. In the drawn cell SEL,
SELB, HIB and LOB each carry 40 to 70 fF of wiring, because their tracks run out to spines at the
cell's edge, so the plates moved too late. The hold nodes also carry about 30 fF of wiring where
the schematic had 5 fF, which lowers the settled shift. In copies of the extraction, removing the
select logic's wiring brought the shift back to 0.164 FS, and the select doubled with the dither
capacitors at 3.6 um gave 0.206 FS.

Fix
---

The two-high NAND stacks and their PMOS of the select are doubled to 1.68 um, the three
inverters that drive SEL, HI and LO to 0.84 um (NMOS) and 1.68 um (PMOS), and CDP and CDM grow
from 2.9 um to 3.5 um, in the schematic and the layout alike. The extraction then gives 0.200
and 0.197 FS at tt, and from 0.182 FS (ff) to 0.206 FS (ss_cold) over the four corners.
