Signal footer widening the gate pulse
=====================================

Symptom
-------

When the signal inverter was given the replica's footer share (0.6 um of NMOS at L 0.13 um a
unit, 2.4 um for the four units, gate held at VDD1), the schematic's gate duty at
slow_cold_high_cap rose from 42.08% to 43.97%, and at typical from 41.86% to 42.74%. The
replica's own trip point moved by only 3 mV.

Cause
-----

The footer sits in series with the signal NMOS, which pulls x1 down as inp rises through its
trip point. With about 0.1 V of overdrive there, the edge current lifts sfoot by up to 45 mV
and slows x1's fall. x1's own duty grew by 0.85 points, and the two buffer inverters, whose
switching point lies below the middle of x1's swing, turned the slower fall into 1.9 points at
the gate. The replica carries only its DC current through the same share, so it does not see
this.

Fix
---

Both footers were widened to 2.4 um a unit (XMFS 9.6 um, XMFR 4.8 um), which brings sfoot's
peak down to about 10 mV. The gate duty then lies 0.3 points above the cut without footers at
slow_cold_high_cap and slow_cold and 0.24 points above at typical (runs/replica.md). A
footer of 1.2 um a unit still cost 0.8 points.
