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
