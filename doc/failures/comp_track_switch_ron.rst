Comparator track switches too slow for the drawn hold node
==========================================================

Seen
----

The switch_ron bench took the comparator's hold node as three 1.7 um units and 10 fF, left from
an earlier comparator. The cell now holds two 2.4 um hold units and the 3.5 um dither unit on
each hold node, and its extraction adds 30 fF of wiring there and 23 fF on each dither plate.
With those loads and about 35 fF of preamp gate, the minimum-size track switches (0.42 um
lvt NMOS and PMOS) gave 52.8 kOhm at 0.9 V and a product of 6.73 ns at ss_cold, against the
3 ns of row switch_ron.

Cause
-----

The track switches were sized for the charge they inject onto a hold node that was about a
quarter of its present capacitance, and the bench never followed the hold node as it grew.

Fix
---

The bench takes the hold node and the dither plate from the cell's own units and extraction.
The four track switches (MSPN, MSPP, MSMN, MSMP) grow to 1.2 um in the schematic and the layout.
The mid-rail resistance at ss_cold falls to 14.8 kOhm and row switch_ron reads 2.52 ns, set again
by a stage-2 integrator switch. The injected charge grows about three times, onto a hold node
about four times larger than the one the minimum size was chosen for. On the extraction, the
comparator's threshold with DEN low is -0.0017 FS at tt and -0.0030 FS at ff, and the dither
shifts 0.181 to 0.195 FS at tt and ff.
