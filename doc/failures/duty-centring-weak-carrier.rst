Centring the gate duty at the weak carrier's expense
===================================================

Symptom
-------

With the replica in the signal units' conditions, the gate duty over ten mismatch samples on
the extracted core reached 44.23% at slow_cold_high_cap (nominal 42.29%), above the 43.5% that
keeps 1.5 points inside the 35 to 45% row. Two ways of bringing it down lost the carrier 3 dB
low at slow_cold_high_cap:

- x2 at twice its size, with XMN3 at 2.0 um, gave 38.84 to 41.58% over the samples, but the
  weak carrier fell from 32.16% to 24.80% of duty and from -22.41 to -23.77 dBm.
- A divider ratio of 0.32 in place of 0.29 gave 41.06% nominal, and with the weak carrier the
  gate stopped switching (cw read a drain efficiency of 2074%).

Cause
-----

x1 rises through the signal PMOS and its header only while inp dips below trip, which with
the weak carrier at slow_cold_high_cap is a short and shallow dip. The larger x2's gate held
x1's peak to 0.65 V, against 0.77 V, so every later stage cut the pulse further. A larger
offset shortens the dip itself, so the ratio costs the weak carrier about twice what it takes
off the nominal duty.

Fix
---

x2 keeps its size, and only XMN3 is stronger (1.7 um in place of 1.35 um). rx_out then falls
earlier into the pass gate's load, which takes 1.2 points off the nominal duty at
slow_cold_high_cap and 1.9 points off the weak carrier's (30.27%, -22.59 dBm, against -22.41 dBm
before the change). The samples span 38.35 to 42.19% there (runs/replica.md).
