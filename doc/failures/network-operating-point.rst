Network bench without an operating point at slow_cold
=====================================================

Symptom
-------

With the package in stadua_tx, the network bench stopped at slow_cold and slow_cold_high_cap
with "Transient op failed, timestep too small" and "trouble with diodevss_mod-instance
d.xtx.xpcargnd.xesdn.diodevss_2kv" (`signoff sim signoff/stadua.toml network --corner
slow_cold`). The same deck ran at typical and at both fast corners.

Cause
-----

The network bench holds en low, so the receiver's divider is switched off and its nodes hang on
the leakage of off devices. ngspice already reported a singular matrix at those nodes before the
package, and found the operating point only by source stepping. The ESD pair on the carrier's
ground pad (vss_carrier) adds two diodes between the die's grounds and VDD1, which at -20 C
carry almost no current, and the stepping then gave up. With either diode of that pair alone
the operating point was found, so the margin was small either way.

Fix
---

The network deck sets `.option rshunt=1e12`, which puts 1 Tohm from every node to ground. At
slow_cold and slow_cold_high_cap the operating point is then found by the first gmin stepping,
and the AC figures at typical and at the fast corners are unchanged to the printed digits. The
startup bench (typical, slow_cold_high_cap, fast_hot) and the nocarrier bench (those and
slow_cold), which also begin with en low, ran without it.
