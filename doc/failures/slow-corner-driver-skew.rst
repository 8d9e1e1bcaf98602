Driver skew that depends on the corner
======================================

Symptom
-------

With the new receiver giving about 41% at rx_out, the switch gate's duty was 51.8% at
slow_cold_high_cap, 46.1% at typical and 42.5% at fast_hot. With the carrier 3 dB low the pulse
at slow_cold_high_cap either widened the same way or, once rx_out fell to about 30%, never
reached VDD1/2 at the gate.

Cause
-----

The driver's first NMOS was at L 0.26 um and its PMOS at 0.13 um. Because of the reverse
short-channel effect the 0.26 um NMOS carries about three times the current of the PMOS per um
of width at slow_cold but only 1.7 times at fast_hot, so the stage pulls n1 down fast and lets it up slowly
at slow corners only. That widened the gate pulse by up to 10 points, which the first cut used to
lift slow_cold output power. A pulse much shorter than the stage's edges is swallowed instead.

Fix
---

The driver is now sized so that its NMOS (L 0.26 um) and PMOS (L 0.13 um) are balanced at
typical and its output stage is stronger (7 um and 3 um), which keeps the gate edges short at
slow corners. The chain from x1 to the gate now adds -0.8 to 0 points at every corner, and the
weak-carrier pulse keeps a full swing. Short edges also matter for drain efficiency at
slow_cold_high_cap. A balanced driver of 5 and 3 um gave 26.9% there at 39% duty, and one of 8
and 4.8 um 31.6% at 41% (cuts H and I in runs/receiver-margin.md).
