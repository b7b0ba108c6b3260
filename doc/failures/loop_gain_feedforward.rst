Loop gain read with the feedback-capacitor feedforward
======================================================

What was seen
-------------

The first stage-1 loop bench read a phase margin of 55 degrees at tt with a
crossover of 25 MHz. The ota phase at crossover was 38 degrees below that of
a single pole, although its second poles lie above 500 MHz.

Cause
-----

The bench formed the loop gain as (-vo/vs) times (vs/vo), taking the ota gain
with the summing node driven. That gain includes the current through Cf from
the summing node into the output, a right-half-plane zero at gm/(2 pi Cf),
about 37 MHz. The feedforward is not part of the loop, and it cost about 35
degrees whatever the transconductance.

Fix
---

The bench now computes the return ratio of the input pair's
transconductance. The same two ac runs give the output admittance and the ota
gain separately, and with Cf from the kit's MIM model the feedforward is
removed before the loop gain is formed.
