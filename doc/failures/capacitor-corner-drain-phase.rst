Drain detuned by the MIM corner
===============================

Symptom
-------

With high MIM capacitance the drain efficiency was 30.75% at slow_cold_high_cap, against 40.0%
at slow_cold, and 32.0% at fast_hot. The network bench read the drain at 1205 ohm and -44.5
degrees at f0 with high capacitance, 1609 ohm and -27 degrees at typical and 2050 ohm and 0
degrees with low capacitance. The switch turned on with the drain still at 400 to 443 mV.
Output power moved by about 1.4 dB with the capacitor corner alone.

Cause
-----

The high-pass L-section took its whole step-up from C_dc. Its series arm was C_dc (-j443 ohm)
plus the trap (+j89 ohm), so 10% on C_dc moved the arm's reactance by 12%, the drain resistance
by 25% and the drain susceptance by about half the drain conductance. The tank at out tried to
pull the other way, but out carries only 0.12 to 0.16 of the drain voltage, so its capacitors
cancelled less than a fifth of it. The derivative of the drain admittance with respect to one
capacitor is j w C (V_C / V_drain) squared, and the small voltage ratio is squared.

Fix
---

A coil L_4 (51 nH) was added from the core's out pad to the 50 ohm port, so out becomes a tap at
about 240 ohm. The drain side is a high-pass section (C_dc in series, L_ch across the drain) and
the port side a low-pass section (the capacitance at out across the tap, L_4 in series), of Q
about 2.6 and 1.8. The tap now carries about 0.3 to 0.4 of the drain voltage at about 70 degrees from
it, so a common rise of every MIM capacitor raises the drain resistance through the tap about as
much as it lowers it through C_dc, and the same holds for the susceptance. L_ch went to 300 nH to
put the drain 16 to 22 degrees inductive. At that fix the network bench read 1869 to 1894 ohm at
+16 to +22 degrees at both corners, drain efficiency was 40.9 to 48.4% with the receiver of the
time, and the capacitor corner moved output power by about 0.3 dB. On the drawn core the network
bench reads 1657 to 1849 ohm at +21 to +26 degrees and drain efficiency is 46.2 to 50.8%
(runs/figures/extracted). The attempts are in
runs/output-network.md.
