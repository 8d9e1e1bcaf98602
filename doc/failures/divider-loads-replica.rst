Divider current moving the replica
==================================

Symptom
-------

In the first replica-biased receiver the replica node sat at 0.377 V at slow_cold_high_cap,
while the same unit inverter trips at 0.338 V there. The input offset was then 27 mV larger
than the resistor ratio gave, and only at the slow corners.

Cause
-----

The divider from the replica node toward VDD1 feeds about 0.2 uA into that node. At slow_cold a
replica unit carries well under 0.1 uA in weak inversion, so its NMOS has to rise by about a
slope factor times the thermal voltage times asinh of half the current ratio to sink it. At fast_hot the same
current is small against the replica's, and the node hardly moves.

Fix
---

A third resistor (XRC) from the replica node to vss draws about the same current as the
divider feeds in, so the replica sees almost no net current at any corner. It is switched by
its own NMOS footer so that nothing flows while en is low.
