Comparator threshold pulled by the latch clock on the first draw
================================================================

Seen
----

The first draw of gleak_comp passed DRC and LVS, but on its extraction the comp bench at tt
gave a threshold of -0.0169 FS with DEN low (``signoff sim signoff/gleak_comp.toml comp``),
against -0.0001 FS on the schematic and the +-0.01 FS of row comp_dither_off.

Cause
-----

Every net that reaches more than one routing channel is joined by a spine at the cell's edge,
and the nets of no pair sit in the middle of each channel. In the channel under the latch pair
the gate tracks of ML2 (AN) and ML1 (AP) lay on either side of the tail clock CK and of VSS, so
only AN ran beside CK, with 2.2 fF. The PMOS row of the cross pair had CK beside O2 in the same
way. CK swings the full supply at the strobe, so each kick landed on one side only. In copies
of the extracted netlist with capacitors removed, the couplings of the preamp outputs and latch
nodes to signal nets together gave most of the threshold, and the remaining -0.009 FS came from
their unequal wiring to ground (AN 27.2 fF, AP 21.7 fF).

Fix
---

The four resets have a PMOS row of their own, so no clock gate shares a channel with a latch
node. The preamp outputs, the latch sources and the latch outputs are shielded like the hold
nodes, each track between VSS tracks with an empty slot either side and each spine between two
VSS spines, which ``layout/draw.tcl`` now does for any number of pairs. The extraction then
gives AN 17.0 fF and AP 16.7 fF, no clock coupling above 0.1 fF onto any of these nodes, and a
threshold of -0.0017 FS at tt.
