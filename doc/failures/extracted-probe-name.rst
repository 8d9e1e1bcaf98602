Receiver input not found on the extracted core
==============================================

Symptom
-------

The first CI run with the stage on the extracted core (commit 852c03e) gave no value for
receiver_startup, enable_vdd2_peak and no_carrier_vdd2 at any corner. The startup and nocarrier
measurements stopped with "no vector 'v(xtx.xcore.xrx.inp)'": the raw file held the gate and the
supplies, but not the receiver input.

Cause
-----

The receiver input is a node inside the core. On the schematic it keeps its hierarchical name,
xtx.xcore.xrx.inp. Extraction flattens the core, so the same net is xtx.xcore.xrx_inp. signoff
maps probes to the extracted names only for a cell placed at the top of the deck, and here the
core sits inside stadua_tx. ngspice dropped the .save of the missing name without an error, and
the measurement then failed, as it should.

Fix
---

Both decks save the input under both names. rawfile::one_of takes the one vector that the run
holds, and fails when it holds neither or both (tests/stage.test startup-11 to startup-13 and
nocarrier-9). The gate needs no second name, because it is a port of the core.
