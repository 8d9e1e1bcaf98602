Harmonics above the third at the load
=====================================

Symptom
-------

The cw bench measured only H2 and H3. Extended to the 10th, it showed H4 to H10 at the load up
to -19.2 dBc at fast_hot (H6, 1890 MHz) and -27.3 dBc at slow_cold_high_cap, against -30 dBc.
The drain itself carried H5 to H10 at only -20 to -29 dBc, but the network passed them from the
drain to the load about 5 dB more readily than the carrier. Its transfer from drain current to
the load at 4 to 10f0 was only 12 to 16 dB under the one at f0 (network.h4_10_rel_db).

Cause
-----

Above 3f0 the series arm is C_dc and C_3, so the high-pass L-section passes everything. At out,
the two series shorts are inductive above their resonances and resonate in parallel with C_1
near 5 to 6f0, where out then stands at a high impedance instead of shorting the harmonics.

Fix
---

The port now hangs on L_4 (51 nH) from the tap at out, and the capacitance at the tap shunts the
harmonics before L_4, which makes a second-order low-pass toward the load. The trap L_3 C_3 was
moved from 945 MHz to about 1.2 GHz, where it holds back the 4th, and the 945 MHz short at the tap
now takes H3. At that fix the network's transfer from 4f0 to 10f0 was at most -34.5 dB against
f0 on the schematic, and H4 to H10 at the load at most -43.5 dBc with the receiver of the time
and -46.1 dBc with a 40% gate duty. On the drawn core they are -32.7 dB and -43.7 dBc at worst
(runs/figures/extracted). The row upper_harmonics (cw.h4_10_dbc, at most -30 dBc) holds it.
