Pad metal straight on the die node
==================================

Symptom
-------

With the package first modelled as 50 fF of pad metal from each die node to vss, the model
bench's 1-0-1 pattern on the transistors took 698 s at typical, against about 190 s for the tx
bench without the package. A cw run took about 1.5 times as long as before.

Cause
-----

The tx deck cut to its first 1.25 us was run twice side by side at typical, one copy as first
modelled and one with the pad metal reaching vss through 1 kohm. Both took the same steps
(94,513 and 92,064 time points, 292,994 and 286,900 iterations), but the first took 278 s of
CPU time and the second 104 s. The extra time is spent inside each step, not in more steps.
We did not trace it further than that. The first model was also wrong on its own terms, because
pad metal couples to the substrate, and the substrate reaches ground only through its own
resistance.

Fix
---

circuits/pad.spice puts 1 kohm of substrate between each pad's metal and vss, from the
substrate's 50 ohm cm (SG13G2 Process Specification, 2.13) under an 80 um pad with ties at its
edge. The 1.25 us cut then runs in 104 s. At 315 MHz the resistor makes the pad metal slightly
lossy: on the extracted core at typical, with the coils not yet retuned, drain efficiency fell
from 44.36 to 43.13% and output power moved from -19.76 to -19.80 dBm (cw bench).
