Replica loop with little gain at slow_cold
==========================================

Symptom
-------

After the divider was shortened for a faster start-up, rx_loop at slow_cold gave a loop gain of
only 3.2 dB at low frequency, against 19 dB at typical. The margin read 154 degrees, but a loop
this close to unity gain leaves the replica node set by the resistors as much as by the
inverter, and a little less gain would have left the measurement with no crossover.

Cause
-----

At slow_cold one replica unit carries only 31 nA, so its transconductance is a few uS, about
the same as the conductance of the divider and the balancing resistor hung on the same node
(about 0.67 Mohm together).

Fix
---

Two replica units gave 8.7 dB, but they cost 4 uW at fast_hot (VDD1 52.2 against 48.2 uW).
Instead the divider and the balancing resistor were made 1.5 times as long, and C_in was cut
from 0.25 to 0.18 pF to keep the start-up time (466.7 ns at slow_cold_high_cap). The loop gain at
slow_cold is now 6.4 dB, and the coil went from 85 to 88 nH to make up for the smaller C_in.
