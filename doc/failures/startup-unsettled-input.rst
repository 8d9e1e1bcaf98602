Start-up time read from an unsettled input
==========================================

Symptom
-------

On synthetic waveforms the startup measurement printed a ready time for an input that had not
settled: 476 ns for an input still 370 mV from its final value, and 673 ns for a ringing one.
Both are well under the 2000 ns row, so a receiver that never settles would have passed.
The same measurement printed a peak VDD2 current of 100 uA for a deck with Vvdd2 written
backwards.

Cause
-----

The final bias was taken as the input's mean over the last 20 periods, and the drift check
compared only the two halves of those periods. A slow exponential or a ringing input can sit
near that mean for a while, so the search for the settling point found a time that was inside
the tolerance only because the tail was close to it. The peak current was read without
checking the sign of the mean VDD2 current.

Fix
---

The input must now hold its final bias for at least as long as it took to get there, or the
measurement fails. The mean VDD2 current while switching must be positive. The nocarrier
measurement got the same sign check, and its drift check now uses the spread over the window.
The cases are startup-4, startup-5, startup-10, nocarrier-5 to nocarrier-7 in tests/stage.test.
With the 1.5 us startup run, a ready time past about 740 ns now fails instead of passing.
