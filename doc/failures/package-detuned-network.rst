Output network detuned by the package
=====================================

Symptom
-------

With the package first put into stadua_tx and the coils left as they were, the network bench
read the transfer to the load at 2f0 as -27.59 dB at fast_hot, against the -30 dB row of our
own, and the drain only 10.8 degrees inductive at f0 there (19.0 at typical). At fast_hot
the cw bench gave 36.35% drain efficiency and -20.22 dBm, with the switch turning on at
322 mV, and at slow_cold_high_cap -21.75 dBm. At fast_hot_low_cap the largest of H4 to H10
was -32.08 dBc.

Cause
-----

Each series short reaches ground through its pad's bond, and its pad's ESD pair and metal
(about 0.11 pF) sit across the bond and coil. Both shorts fell below their harmonics, by
as much as 2.5 nH of L_2 and 3.5 nH of L_h3, which is what the retune took off. The drain's ESD pair
(about 55 fF) and the trap's (about 57 fF at 0 V) pulled the drain toward capacitive at f0
and its 3f0 impedance from 1.2 to 5.1 kohm down to 0.67 to 1.1 kohm. The vss bond added the
resonance of doc/failures/ground-bond-resonance.rst.

Fix
---

The coils were retuned in stadua_tx (runs/package.md): L_ch 275 nH, L_3 47 nH, L_1 56 nH,
L_4 49 nH, L_2 17.5 nH, L_h3 18 nH and L_in 86 nH, with four vss bonds. No on-chip capacitor
changed.
