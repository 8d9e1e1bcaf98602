Gate duty scattered by the logic chain
======================================

Symptom
-------

Once the receiver was biased from a replica, the duty at its first inverter moved with a
sigma of only 0.4 points over ten mismatch samples at slow_cold, yet the switch gate's duty
spread over about 3 points (sigma 1.2). With every stage after the first inverter at minimum
length, the spread was 42.66 to 49.10% at slow_cold_high_cap (sigma 1.92).

Cause
-----

At slow_cold every stage of the chain runs near threshold, so a few mV of threshold mismatch
moves its delay by several percent, and each stage from x1 to the switch gate added a sigma of
0.3 to 0.45 points. Runs with mismatch left in one block only gave a sigma of 0.97 points from
the receiver (0.40 from the replica and signal inverter, 0.81 from the NAND and buffer), 0.37
from the OOK gate and 0.67 from the driver. The NAND's series NMOS and the buffer's weak PMOS
made the slowest edges, and a slow edge also makes the next stages more sensitive.

Fix
---

The enable moved into the headers of the replica and the signal inverter, so x1 now drives two
plain inverters with no series stack. Every NMOS in the signal path is at L 0.26 um (less
sensitive to its length than at 0.13 um) and no stage is skewed on purpose. The sigma at
slow_cold fell from 1.19 to 0.74 points, and is 0.77 in the kept cut. The remaining spread is shared evenly by the stages, so shrinking it further
would take larger devices all along the chain, at a cost in VDD1 power.
