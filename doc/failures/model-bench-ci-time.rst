Model bench at the end of CI
============================

The first clean-clone CI with the model bench took 1742 s against 783 s before it. signoff starts
the model bench's three corners after the mismatch runs, about 435 s in, and the bench then ran
its seven fit decks and the 1-0-1 pattern on the transistors one after another, about 570 s a
corner under load. Its planted fault ran the same bench again at three corners.

Those eight transistor runs do not depend on each other, so the bench now runs them three at a
time (spice::run_all, the pattern first because it is the longest). A corner takes about 220 s,
and the clean-clone CI of commit 9603458 took 1065 s. A larger maximum step was tried first on one
fit deck and saved only 15%, because the switching edges and not the step limit set the step count.

Three runs at a time inside one command bench broke the rule of no more ngspice processes than
cores: signoff counts a command bench as one core, and it starts the bench's three corners side
by side with other benches. The runs are now made one after another (fit::lanes is 1), and the
package's pad model was made cheaper to simulate (pad-metal-timestep.rst) to win the time back.

With the package
----------------

With the package and the receiver's larger replica, every transistor run takes longer (a cw
run about 70 s, the 1-0-1 pattern about 305 s at slow_cold), and the model bench with its runs
one after another took about 16 minutes a corner. The clean-clone CI of commit f450559 took
2723 s: 1599 s for the spec check, whose model corners start only after the mismatch runs,
and 979 s for the faults, where the oversized_dc_block fault runs the model bench again at
three corners.

The bench now runs its transistor decks two at a time (fit::lanes is 2), and `make test`
gives `signoff run` 5 cores (SIGNOFF_CORES in the Makefile). signoff counts the model bench as
one core, so at most three model corners of two processes each and two other benches run side
by side: 8 ngspice processes. A model corner then takes about 10 minutes. Its transistor work
is about 15 CPU-minutes a corner, six corners in all with the fault, about half of the whole
CI's simulation.
