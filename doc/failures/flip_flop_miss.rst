Flip-flop on Y1 missing a decision in simulation
================================================

What was seen
-------------

The modulator bench at ss_cold (0 and +0.5 FS) and at ff (0 FS) gave DC errors of 0.7 to
1.8 %FS, against 0.1 to 0.2 %FS at the other inputs. In each run, exactly one decision that the
DAC had applied (read from the step of v1) disagreed with the bit that the kit flip-flop on Y1
took. A rerun at ff with Y1, Y2, the decision lines and the strobe saved showed Y1 and Y2 high and
steady for 95 ns before the rising CLK edge, while both flip-flops kept Q low through that edge.

Cause
-----

A numerical miss of the flip-flop's regenerative latches under the looser truncation tolerance
(trtol=15) of the modulator decks. Data that has been steady for 95 ns cannot be missed by the
cell, and both flip-flops failed at the same edge with the same input history. One wrong bit in
256 shifts the stage-1 estimate by 2/256, or 0.78 %FS.

Fix
---

The bitstreams are read from Y1 and Y2, the outputs of gleak_mod, in phi1 of the clock after each
decision, where the flip-flops sample them, and the flip-flops stay on Y1 and Y2 as their load. The
modulator bench runs at the default truncation tolerance, at which the same decks solve every
flip-flop edge (now with the trapezoidal rule and device bypass, see doc/benches.rst), and the row
flop_misses holds every corner and input at zero. A rerun of the three decks at trtol=15 missed two
bits at ss_cold and +0.5 FS. The solver step that goes wrong was not isolated (testbench reference,
truncation tolerance).