Model fit without a clean operating point at low VDD1
=====================================================

Symptom
-------

With the package and the receiver's replica in the signal units' conditions, the model bench
stopped at typical: ngspice reported "Warning: singular matrix: check nodes
xtx.xcore.net_16_875_60_71 and xtx.xcore.net_39_275_54_01" in fit_vdd1_low.log, and
meas/spice.tcl fails a run on any singular matrix (`.ci/run` on a clean clone of f450559, and
`signoff sim signoff/stadua.toml model --corner typical --samples 0`). The other six points of
the fit's star, and the 1-0-1 pattern on the transistors, ran without it.

Cause
-----

The two nets lie between rhigh segments of the receiver's divider on the extracted core. At the
fit's VDD1 of 0.768 V (0.96 of typical) the transient's operating point failed dynamic and true
gmin stepping and was found only by source stepping. The operating point so found is right (VDD2
current 354.15 pA against 354.15 pA with a shunt below), but the margin is small, as on the
network deck (doc/failures/network-operating-point.rst).

Fix
---

model/fit.tcl puts `.option rshunt=1e15` into every fit deck, after the corner's netlist. With it
the first gmin stepping finds the operating point in 100 ps transients, run in a scratch
folder, of the seven fit decks at typical and of the slow_cold cw deck with VDD1 set to 0.72
and 0.78 V. The full model bench at typical, slow_cold and fast_hot then ran with it
(runs/figures/package/model_CORNER.txt). It moves VDD2's current at the operating point by 2 fA at slow_cold (0.3688 to
0.3690 pA), where 1 Tohm, as on the network deck, would add 1.7 pA. tests/fit.test (fit-12a)
holds the line in the deck.
