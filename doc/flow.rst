OpenROAD flow of the calibration engine
=======================================

gleak_digital is taken from RTL to a routed layout by the stock OpenROAD flow on
sky130_fd_sc_hd. The flow reads rtl/gleak_digital.sv through read_slang, places and routes it
with two threads, and times it at a slow and a fast corner with a 5 % derate. Its output goes to
build/flow.

Running it
----------

``tclsh flow/run.tcl`` runs the flow from scratch and prints three figures as its last lines:
route_violations (detailed-route DRC errors and antenna nets), setup_slack_ns and hold_slack_ns
(worst over both corners, ns). It needs FLOW_HOME, and it exits non-zero when the flow fails or a
report is missing or cannot be read. ``make flow`` runs it as the flow bench of
signoff/gleak.toml, which judges the rows flow_violations, flow_setup and flow_hold.

The slacks are read from the worst path of every group at each corner, written after the final
extraction, and must agree within 10 ps with the flow's own worst slack over both corners.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view
     - Use
   * - slow
     - ss, 100 C, 1.60 V
     - setup, recovery
   * - fast
     - ff, -40 C, 1.95 V
     - hold, removal

Synthesis maps to the typical view. The kit has no views at 1.7 V, 1.9 V or 105 C, so both
corners lie just outside the specification's range.

Constraints
-----------

The clock is 5.12 MHz (195.3125 ns) on clk, with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Cell and net delays are derated by 5 % early and late. Inputs are driven by a
sky130_fd_sc_hd__buf_2 and every output carries 20 fF. Port budgets count from the mean clock
arrival at the registers once the tree is built, so the constraints are read again after clock
tree synthesis and timing is repaired then.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget (ns from the clock edge)
     - Reason
   * - y1, y2
     - inputs, 80 to 120
     - the decisions change after the strobe near mid-period
   * - bypass
     - input, 0 to 78.1
     - the host launches it on its own copy of clk
   * - wake, rst_n
     - input, at most 97.7, no hold or removal check
     - asynchronous, with the release synchronised in the logic
   * - en, rst_int, cal, dith
     - outputs, settled within 40
     - gleak_mod samples them ahead of the fall of phi1e
   * - ready, k, offset, dout
     - outputs, settled within 117.2
     - the host takes them 78.1 ns before its next edge

Flow settings
-------------

The flow repairs hold with a 0.1 ns margin at both corners after the tree, and not again on
global-route parasitics. sky130_fd_sc_hd__conb_1 is padded by one site on each side at every
legalisation, because it breaks the kit's npc.2 rule beside some cells. The detailed router
reuses the access points that global routing found (doc/failures/flow_pin_access_time.rst), and
the supply-drop analysis is left out.

Results
-------

These figures come from the flow bench of the sign-off run of commit 48ad59e, on the RTL with
the 13-bit offset estimate, on the routed layout with parasitics extracted by OpenRCX. The flow
took 509 s there with every other bench and a second sign-off run beside it, over the 6 minutes
aimed at, and 345 s in a run of ``make flow`` on the same tree with one sign-off run beside it,
within them. The router now finds its pin access again (failure note "Flow run time spent on pin
access"). The flow of commit 73c0325, with that shortcut and the 12-bit estimate, took 311 s in
its sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells (with taps and the antenna diode, without fill)
     - 5,292
   * - registers
     - 396
   * - cell area
     - 42,069 um2 (45 % of the core)
   * - die area
     - 96,466 um2
   * - route violations
     - 0
   * - setup slack, slow and fast
     - 36.09 ns (slow, clk), 37.85 ns (fast, clk)
   * - hold slack, slow and fast
     - 0.11 ns (fast, clk), 0.26 ns (fast, asynchronous group), 0.51 ns (slow, clk), 0.77 ns
       (slow, asynchronous group)

The offset estimate added 86 registers and about 11,200 um2 of cells, most of them in the two
accumulators of 31 and 42 bits and their adders.

The worst setup path is a port path, because the budgets leave the logic far more time between
registers than it needs.
