Comparator bench threshold search
=================================

Seen
----

The first run of the comp bench put all three thresholds at the edge of the
search range (+0.3 V), and every decision of the decision-time run at +1 mV
came out as DB. A file named after the comparison level appeared in the run
folder. Later, at ss_cold, four bisection steps ended with neither D nor DB
above VDD/2.

Cause
-----

In the ngspice control language ``>`` and ``<`` redirect output, so
``let up = v(d)[last] > 0.9`` wrote a file and set ``up`` to the voltage
itself, which every later test read as true. The undecided steps were the
last ones of each search, within 0.1 mV of the threshold, where regeneration
at ss_cold took longer than the 2.5 ns that the run allowed after the strobe.

Fix
---

Comparisons use ``gt``, ``lt``, ``ge`` and ``le``. Each search run now lasts
4.5 ns after the strobe and takes the sign of D minus DB. Steps that end with
D and DB less than VDD/2 apart are still counted and printed as
search_undecided.
