Upper harmonics through a single ground bond
============================================

Symptom
-------

With the retuned coils and one bond on vss, the cw bench gave the largest of H4 to H10 at the
load as -27.53 dBc (H5) at fast_hot_low_cap, against the -30 dBc row of our own, and -33.11 dBc
(H4) at slow_cold. The network bench, whose test current also returns through vss, read the
transfer at 5f0 as -14 to -17 dB against f0 at both low-capacitance corners.

Cause
-----

The 6 pF of VDD1 decoupling (XCDEC1, XCDEC2) sits between the die's vdd1 and vss, each of which
reaches the board through 1 nH. Seen from the die's vss, the vss bond in parallel with the
decoupling and the vdd1 bond comes to a parallel resonance at 1/(2 pi sqrt(2 nH x 6 pF)), about
1.45 GHz. An AC current injected at the die's vss found it at 1430 MHz at fast_hot, 1491 MHz at
typical and 1565 MHz at fast_hot_low_cap (4.5 to 5.0 f0), with 130 to 160 ohm at the peak. The
switch's source current then rings vss near 5f0, and the drain, C_1 and C_t carry it to the
load.

A second bond moves that resonance only to 1565 MHz at fast_hot, which is 5f0 again. More bonds also move a smaller peak near 4f0, where the shorts' inductance
above their resonances meets C_1, onto 4f0 at fast_hot. With the final coils, cw gave:

=========  =======================  ======================  ========================
vss bonds  fast_hot                 fast_hot_low_cap        slow_cold_high_cap
=========  =======================  ======================  ========================
1          -42.76 dBc (H4)          -27.53 dBc (H5)         -46.92 dBc (H4)
2          -33.63 dBc (H5)          -40.67 dBc (H5)         -38.51 dBc (H4)
3          -38.83 dBc (H4)          -43.78 dBc (H5)         -41.84 dBc (H4)
4          -43.04 dBc (H5)          -45.20 dBc (H5)         -45.37 dBc (H4)
=========  =======================  ======================  ========================

Fix
---

stadua_tx returns the die's vss through four bonds. The mutual inductance between bonds is not
modelled. Four bonds on neighbouring pads couple strongly enough to act like two or three
uncoupled ones, which the table shows to be short of -36 dBc at fast_hot, so the ground bonds
should be spread over the die's sides. Returning C_1 and C_t on a pin of their own does not help
alone: with both on board ground and one vss bond, H4 at fast_hot was still -35.7 dBc (with an
earlier set of coils, L_3 at 51 nH), because the switch's source bounce reaches the drain
directly.
