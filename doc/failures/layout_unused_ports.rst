Ports with no device in the drawn integrator
============================================

Seen
----

The same first run failed LVS before comparing anything: the ports P1EB and P2EB had no label on
a drawn shape of the top cell.

Cause
-----

The schematic of gleak_integ1 lists P1EB and P2EB as ports but connects no device to them. The
script made a spine, and so a label, only for nets that some device pin reached.

Fix
---

Every port now gets a spine of its own, a short metal2 bar with its label where no pin reaches
it. LVS then matched.
