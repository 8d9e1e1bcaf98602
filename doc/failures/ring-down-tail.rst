Ring-down time constant timed on the envelope's tail
====================================================

Symptom
-------

With the ring-down timed from 50% to 10% of the on amplitude, the fit gave 6.7 ns at fast_hot
against 2.0 ns at typical, and 2.0 to 5.2 ns over the seven points at slow_cold, where only the
carrier 2 dB high (5.2 ns) and VDD1 4% high (2.6 ns) stood out.

Cause
-----

After the switch stops, the stage's envelope falls steadily for about two periods and then has a
slower tail near 10 to 15% of the on amplitude, which at some points dips below 10% and rises
again. At fast_hot the tail sits at 13% for several periods, so the lower level was crossed only
at its end. At slow_cold the tail crosses 10% early or late depending on the point.

Fix
---

The lower level is now 20% of the on amplitude, above the tail. The time constant is 2.41 to
2.45 ns at typical, 2.35 to 3.72 ns at slow_cold and 3.50 to 3.63 ns at fast_hot
(runs/model-fit.md). The spread left at slow_cold is the stage's own: at the two points named
above the decay itself is slower down to 20%.
