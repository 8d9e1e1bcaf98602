# Grounds in the package

The stage was first put into a package with a 1 nH, 0.1 ohm bond wire on every pad, the kit's
ESD pair (diodevss_2kv, diodevdd_2kv) on each signal pad and 50 fF of pad metal, and with the
coils as they were (no retune). Three ways of returning XCPAD's carrier current were compared
on the schematic (`signoff sim signoff/stadua.toml BENCH --corner typical --samples 0
--schematic`), from scratch copies of the tree that were not kept.

| Arrangement | tx.on_off_db | strongest zero (dBm) | cw.pout_dbm | cw.de_pct | cw.duty_pct |
|---|---|---|---|---|---|
| XCPAD, receiver and switch on the core's one vss bond | 34.39 | -53.91 | -19.52 | 50.04 | 41.07 |
| XCPAD's bottom plate on a bond of its own | 61.75 | -81.43 | -19.68 | 45.66 | 41.85 |
| XCPAD and the receiver on that bond | 64.16 | -83.85 | -19.69 | 46.06 | 41.44 |
| as above, with XCDEC1 returned there too | 64.37 | -84.07 | -19.70 | 46.31 | 41.18 |

The shared bond fails the on_off_ratio row, as the review's AC estimate said: XCPAD's
3 mA of carrier current puts a few millivolts of carrier on vss, and XC1 couples it into the
tank in the off bit. A bond of its own for XCPAD gains 27 dB. Moving the receiver onto that
bond as well gains 2.4 dB more, which the extracted core's own coupling (57 to 65 dB without
the package) would hide.

XCPAD alone was kept: its bottom plate is Metal5 and taps no substrate, so the new pin
vss_carrier is a net of its own in LVS. A receiver on a ground of its own would share the
substrate with the switch's ground, and the two would extract as one net.

In the kept tree the vss_carrier pad also carries the ESD pair, and the bond is 0.07 ohm
(circuits/pad.spice). On the extracted core at typical, with the coils not yet retuned, cw
gave -19.77 dBm, 44.63% drain efficiency, H2 -37.21 dBc, H3 -38.49 dBc and H4 to H10
-43.43 dBc, and the network bench 19.0 degrees at f0 with h2_rel_db -33.54 dB and h3_rel_db
-32.33 dB.
