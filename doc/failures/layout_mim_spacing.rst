MIM units too close to the routing channels
===========================================

Seen
----

The first draw of gleak_integ1 passed LVS but failed DRC with 95 KLayout errors of capm.2b_a
(1.2 um between a MIM bottom plate and other metal3) and 2962 Magic errors of capm.11 (1.34 um
between a MIM cap and unrelated metal3), from ``signoff run signoff/gleak_integ1.toml --only
drc,lvs``.

Cause
-----

The script placed every row with the same 1 um gap between devices and 0.8 um between a row and
the first metal3 track of its channels. A MIM unit's bottom plate is metal3, so both its
neighbours in the row and the tracks next to it counted as unrelated metal3.

Fix
---

Capacitor rows use their own gap and channel margin (1.6 um each, the script's ``cap_gap`` and
``cap_clearance``). The next draw had no DRC error in either deck.
