Flow run time spent on pin access
=================================

What was seen
-------------

The stock flow took 490 s and then 594 s on a 1,773-cell stand-in with the ports of
gleak_digital, with two threads and other work running (load average about 5). Pin access took
108 to 114 s in global routing and again 103 to 122 s at the start of detailed routing, with about
3.5 minutes of CPU each time for 127 unique instances.

Cause
-----

The detailed router computes the access points again, although global routing has just found
them, because the flow calls both in separate sessions. Pin access on sky130_fd_sc_hd is slow in
this OpenROAD build, and the time grows with the design, so gleak_digital (3,773 cells) needed
167 s in global routing alone.

Fix
---

Nothing is placed after global routing (SKIP_INCREMENTAL_REPAIR = 1), so the router is given
-no_pin_access and reads the access points from the database. The run of gleak_digital then spent
no time on pin access in detailed routing and routed with no violation, but still took 573 s and
504 s in two runs, which misses the 6 minutes aimed at. On the machine of the later sign-off run
of commit 73c0325, with the offset estimate added (5,297 cells), the same flow took 311 s with
every other bench running beside it, within the 6 minutes, so the time is no longer on the
pending list. Machines of this kind differ by up to three times in speed.

The shortcut did not last. With the offset estimate widened to 13 bits, antenna repair put a
diode on net acc[7] after global routing, whose access points were then missing, and the
detailed router stopped at DRT-0218 ("Guide is not connected to design for net acc[7]") in the
sign-off run of commit eb21390. -no_pin_access is gone, so the router finds the access points
again, for any cell that antenna repair adds.
