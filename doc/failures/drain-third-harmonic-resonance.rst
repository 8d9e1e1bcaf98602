Third-harmonic transfer near a drain resonance
==============================================

Symptom
-------

Once the core was drawn and its estimated wire loads left the schematic, the network bench on
the schematic read the transfer from drain current to the load at 3f0 as -25.5 dB at slow_cold
and fast_hot_low_cap, against the -30 dB row of our own. The drain impedance at 3f0 was
10.3 kohm there. With the same network the extracted core reads -34.5 dB and 5.1 kohm at
slow_cold (`signoff sim signoff/stadua.toml network --corner slow_cold`), and the schematic with
the old wire loads read -37.6 dB. The load's own third harmonic in the cw bench stays at
-53 dBc at slow_cold in all three cases.

Cause
-----

With the low MIM capacitance the drain's shunt capacitance (switch, strap, pad) and L_ch, seen
through C_dc and the trap, come to a parallel resonance just above 3f0. The drain is then
nearly open at 3f0, as a class-F drain should be, but an AC test current injected there has
nowhere to go except into the network, so the transfer to the load rises steeply. About
12 fF of drain wiring, which the drawn core carries, moves the resonance far enough below the
low-capacitance 3f0 to give 4.5 dB of margin.

Fix
---

None yet. The rows run on the extracted core, which meets the row at every corner, and the
schematic figure is reported beside it. The margin rests on the drain wiring, so a layout
change that takes capacitance off the drain must be checked with the network bench. A network
whose 3f0 transfer does not depend on a few fF at the drain would need the trap and C_t
refitted with the drawn drain capacitance.
