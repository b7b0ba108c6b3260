Poly resistor ends left open in the drawn comparator
====================================================

Seen
----

A redraw of gleak_comp, with the load resistors beside the preamp pair, failed LVS: both
resistors' upper ends were nets of their own, and AN and AP lacked their resistor.

Cause
-----

The pin of a resistor end was the centre of its contact, which for the kit's resistor can fall
between grid points. The via1 box painted there rounded to 0.26 by 0.255 um, too short for a cut,
so the GDS carried metal1 and metal2 with no via between them.

Fix
---

Resistor pins are snapped to the grid in ``layout/draw.tcl``. LVS then matched 78 devices.
