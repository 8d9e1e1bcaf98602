Divider segments too close for their implant and salicide blocks
================================================================

Symptom
-------

The first layout of the replica-biased receiver failed DRC with 297 errors in the divider
(pSD.b, EXTB.b, EXTB.c and Sal.b), all along the gaps between neighbouring rhigh segments. LVS
and the extracted duty were fine.

Cause
-----

The three resistors were drawn as one array at a 1.0 um segment pitch to keep the block narrow.
The rhigh PCell draws pSD, nSD, EXTBlock and the salicide block over each segment on its own,
0.9 um wide for a 0.5 um segment, so at that pitch they stand 0.1 um apart. The rules ask for
0.31 um (pSD, EXTBlock) and 0.42 um (salicide block). Only the kit's sg13g2_maximal deck
reports them.

Fix
---

The segments now sit at a 1.4 um pitch, which leaves 0.5 um between the blocks. A trial of the
three resistors alone in that deck still failed Sal.b at 1.3 um and was clean from 1.4 um.
