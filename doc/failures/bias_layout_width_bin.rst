Drawn bias generator shifting both output common modes
======================================================

What was seen
-------------

With gleak_bias drawn and extracted, integ2_loop at tt gave an output common mode 56 mV below VCM
and 107.7 uA of supply, against +11.5 mV and 99.1 uA with the schematic of the same cell. Every
crossing run of the integrators missed its common-mode row, by up to 98 mV.

Cause
-----

The first layout split each mirror device into two pieces for common-centroid placement, so the
2 um NMOS diode and mirrors became 1 um fingers and the 4 um and 16 um PMOS devices 2 um and 4 um
fingers. LVS merges parallel pieces and passed, but the kit's models are binned by finger width,
so the extracted mirrors no longer carried the currents of the schematic, while the OTA devices
kept their 4 to 5 um fingers.

Fix
---

Each mirror device is drawn with the single finger of the schematic, side by side between
dummies of the same width. integ2_loop at tt then gives +11.2 mV and 98.6 uA on the extraction.
The stage-1 layout already kept the schematic's finger widths.
