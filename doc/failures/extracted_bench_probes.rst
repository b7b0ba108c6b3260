Benches that named devices and nets the extraction does not keep
================================================================

What was seen
-------------

The first sign-off run with the drawn core (commit 49c34fb) gave a worst switch Ron*C of 35.5 ns
at ss_cold, and cal_dither printed no figure at any corner.

Cause
-----

switch_ron forces current into the CMFB plate nets RAP and RBP, which the redrawn schematic had
left to xschem's automatic names, so the probes landed on new, floating nodes. cal_dither read
the capacitance of XCCALP and the XCSP units by instance name, and the extracted netlist numbers
its devices anew.

Fix
---

The schematic names RAP, RBP, RAM, RBM and BCALP again, and the extraction keeps the schematic's
net names. cal_dither reads the model capacitance from reference units of the same sizes in the
bench. The CI run of commit 19f0983 gives 2.54 ns at ss_cold and a CAL input within 5.2e-5 FS of
its capacitor ratio at all three corners.
