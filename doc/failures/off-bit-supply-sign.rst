Off-bit VDD2 current below the solver's accuracy
================================================

Symptom
-------

With the retuned package the tx bench stopped at slow_cold with "tx: supply vdd2 delivers no
power (-7.65e-13 W)" (`signoff sim signoff/stadua.toml tx --corner slow_cold`). The pattern
itself was sent right, and the other four corners ran.

Cause
-----

The measurement held VDD2 to positive power over the zero bit. In the package the carrier rings
the die's ground, and in the zero bit VDD2 carries about 0.64 uA of that ripple through L_ch.
The mean left over was -3.2 pA, steady over the bit, while the switch's own leakage there is
+0.33 pA (nocarrier bench). In a scratch copy of the zero bit (the nocarrier deck with the
carrier on and data low), taking the ESD pairs out moved the mean to -17 pA and taking out the
carrier pad's pair alone to -10 pA, so no one device supplies it. We read it as the solver's
residue on a ripple two hundred thousand times larger. Before the package the same mean was
+0.7 pA.

Fix
---

meas/tx.tcl checks VDD2's voltage in the zero bit and its power in the first one bit, and takes
the zero bit's current by its size. A negative residue then reads as leakage of the same size,
which the off_bit_supply row bounds no less strictly. tests/meas.test (tx-1b) holds a zero bit
whose current flows back.
