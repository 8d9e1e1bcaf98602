Ring-down time constant read from a rippled envelope
====================================================

Symptom
-------

On a made-up stage whose envelope falls as an RC of exactly 3 ns (tests/cases/fit_tx.spice), the
fit measured a ring-down time constant of 3.18 ns. A pure decaying sine started at other phases
of the carrier gave anything from 0.95 to 1.12 times its time constant, depending on the levels.

Cause
-----

The envelope is the carrier's amplitude over one-period windows. While the carrier decays, the
window no longer holds a whole number of periods of a steady sine, and the negative-frequency
half of the sine leaks into the fundamental as a ripple at twice the carrier. Its size is
1 / sqrt(1 + (2 w tau)^2) of the amplitude, 8% at 3 ns. The level crossings then move by up to a
tenth of the time constant, depending on where they fall on the ripple.

Fix
---

fit::envelope averages the logarithm of the window amplitude over the eight windows of half a
period (one period of the ripple), which leaves the logarithm of an exponential straight. The
made-up stage now reads 3.000 ns, and pure decays of 3, 5 and 10 ns read within 0.2% at every
phase tried. A decay of 2 ns reads up to 3% high, because its upper level is crossed before the
averaging windows have left the on state (tests/fit.test fit-16 to fit-18 and fit-29).
