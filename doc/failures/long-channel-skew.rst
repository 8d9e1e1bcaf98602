Long NMOS that is not weak
==========================

Symptom
-------

At slow_cold the first cut held the switch fully on and drew about 1 mA from VDD2, because its
first driver stage read drv_in at 0.45 V as high. That stage (PMOS 1/0.13 um, NMOS 0.15/0.26
um) was meant to trip above the receiver's idle level, but a DC sweep put its trip point at
0.36 V, below the 0.37 V bias of a matching self-biased inverter.

Cause
-----

The sg13_lv NMOS has a strong reverse short-channel effect. The threshold is highest at the
minimum length and falls as L grows, so a longer device is not the weaker one near threshold.
Drain current per um of width at Vgs = 0.4 V and Vds = 0.4 V:

=========== ========= ========= =========
NMOS L      typical   slow_cold fast_hot
=========== ========= ========= =========
0.13 um     0.59 uA   0.022 uA  4.3 uA
0.26 um     3.6 uA    0.46 uA   11 uA
0.5 um      4.8 uA    1.2 uA    11 uA
1 um        3.8 uA    1.4 uA    7.0 uA
=========== ========= ========= =========

At slow_cold the 0.26 um NMOS carries 20 times the current of a 0.13 um one, so lengthening it
pulled the trip point down instead of up. The PMOS shows the same effect, but weaker (about 3x
at slow_cold).

Fix
---

We stopped relying on device skew for the idle level. A pull-up (rhigh, 800 um) from VDD1 to the
receiver input forms a divider with the feedback resistor (100 um). It holds the first
inverter's output about 45 mV below its input, and so below the trip point of the gain stage
after it, whose NMOS has the same length, at every corner. The effect is also useful. The
receiver now uses L of 0.5 um (NMOS) and 0.26 um (PMOS), which gives about ten times the
slow_cold current of minimum-length devices and cuts the spread from slow_cold to fast_hot to
about 4x. A skewed stage needs a DC sweep against the receiver's idle level at all three
corners before its sizing is trusted.

The receiver of this note was later replaced by the replica-biased one of
runs/receiver-margin.md, whose bias does not rest on device skew.
