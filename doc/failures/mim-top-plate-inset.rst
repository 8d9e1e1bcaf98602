TopMetal1 spacing taken from an assumed MIM top plate
=====================================================

Symptom
-------

The first layout of the present core failed TM1.b three times: between XCDC's top plate and the
trap via above it, and at both ends of the tab where XCH3B's top plate meets the out bus.

Cause
-----

The script placed the trap via and the out bus as if the cmim PCell always drew its TopMetal1
plate 0.46 um inside the MIM, as it does at 11 um. The inset follows the PCell's via grid and
changes with size: it is 0.05 um at 20.26 um (XCDC), and at 21.39 um (XCH3A and XCH3B) the
plate overhangs the MIM by 0.015 um. Both gaps came out under the 1.64 um that TopMetal1 needs.

Fix
---

cap() now returns the TopMetal1 box as the PCell draws it. The trap via, the out bus and the
strap down the right edge keep 1.8 um from those boxes, and the script stops if the trap via
would run into XC3's plate.
