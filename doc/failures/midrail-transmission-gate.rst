Transmission gate at mid-rail
=============================

Symptom
-------

At slow_cold the first cut never toggled the switch. The receiver output swung 0.24 to 0.52 V
around its bias, but drv_in sat at a flat 0.45 V. A receiver four times wider still gave only
0.15 to 0.47 V at drv_in.

Cause
-----

The OOK gate passed the receiver's small, mid-rail swing through two NMOS and two PMOS in
series. At slow_cold VDD1 is 0.75 V and both thresholds are about 0.47 V, so with the signal near
0.4 V every pass device has about 0.35 V of gate drive and sits in weak inversion. The gate then
has hundreds of kohm of resistance into the driver's input and the wire load, and it filters the
carrier to its mean.

Fix
---

Two changes were made. The receiver now ends with a gain stage and a buffer, so the
transmission gate always sees a rail-to-rail signal and one of its devices is strongly on near
either rail. The gate itself is a single NMOS and PMOS pair, keyed by a NAND of data and en, in
place of the stacked pairs. Its NMOS uses L of 0.26 um for its lower threshold. The pull-downs
from data_b and en_b are unchanged. With both changes drv_in swings -0.02 to 0.71 V at
slow_cold and the gate duty is 41%.
