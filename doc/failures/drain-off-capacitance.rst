Drain detuned by its own capacitance
====================================

Symptom
-------

With the choke at 205 nH and the gate duty at 45%, the fast_hot cw run gave a drain efficiency
of 29.6%, under the 30% row, with the drain still at 486 mV when the switch turned on. The
network bench showed the drain 36 degrees capacitive at 315 MHz at typical, where it was
expected to be close to resistive.

Cause
-----

The choke was sized against C_dc and the load alone. The off switch (about 20 fF at 0.25 V),
the drain strap and the drain pad add about 0.1 pF at the drain. That is only 5 kohm at the
carrier, but the L-section gives the drain a loaded Q of about 5, so it is enough to pull the
phase by tens of degrees. A capacitive drain lags, and the drain has not come down by the end of
the off interval. At turn-on the switch then discharges the drain node and, through C_dc in
series with C_3, about 0.5 pF in all. At 0.45 V and 315 MHz that costs 15 to 20 uW, a third of
the VDD2 power at fast_hot. The high capacitor corner makes it worse, because the extra
capacitance detunes the drain further the same way.

Fix
---

L_ch was lowered to 190 nH so that it also resonates the drain's own capacitance. With the same
gate drive (41% duty at typical, 45% at fast_hot) the results were:

========== ============ ============= ============== ==============
L_ch       typical DE   typical on    fast_hot DE    fast_hot on
========== ============ ============= ============== ==============
205 nH     37.1%        367 mV        29.6%          486 mV
190 nH     40.9%        281 mV        31.7%          447 mV
========== ============ ============= ============== ==============

"On" is the drain voltage at switch turn-on. The network bench then read -20 degrees at
typical; the later network of doc/failures/capacitor-corner-drain-phase.rst leaves it inductive. Going further (185 nH) helps fast_hot again but lets the drain ring below ground before
turn-on at slow_cold, where drain efficiency then drops to about 32%.
