Output power at slow_cold
=========================

Symptom
-------

With the drive chain and the network joined, output power at slow_cold was -22.57 dBm, under
the -22 dBm row, while typical gave -19.56 dBm and fast_hot -18.42 dBm. The gate swung from
rail to rail at 41.4% duty. The network alone, driven by an ideal 40% pulse at drv_in, had
given -21.68 dBm at slow_cold.

Cause
-----

The spread from slow_cold to fast_hot was 4.15 dB against a window of 4 dB. VDD2 accounts for
0.9 dB and the capacitor corner in the high-pass L-section for about 1.5 dB. The rest comes from
the switch at ss with 0.75 V of drive. Its threshold (about 0.47 V) sits above VDD1/2, so it
conducts for less of the cycle than the duty measured at VDD1/2, while at fast_hot (threshold
about 0.25 V) it conducts for more.

Fix
---

The first driver NMOS went from 0.8 to 0.95 um (L 0.26 um, strongest at slow_cold), which
widens the gate pulse more at slow_cold than at the other corners. C_dc went from 1.10 to
1.14 pF, which lifts the low capacitor corner most, and C_1 from 1.9 to 2.7 pF, which pulls
fast_hot down by about 0.2 dB. The result is -21.62 dBm at slow_cold and -18.24 dBm at
fast_hot, with the gate duty at 43.5 to 44.6%. A stronger output stage in the driver made
slow_cold worse (-24.5 dBm), because the first stage could no longer drive it to the rail. The
attempts are in runs/stage-corners.md.
