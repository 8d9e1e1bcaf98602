Weak carrier lost at the slow corners on the extracted core
===========================================================

Symptom
-------

With the divider ratio at 0.29, the whole stage on the extracted core sent nothing with the
carrier 3 dB low at slow_cold (cw_weak: "supply vdd2 delivers no power") and read 1747% drain
efficiency at slow_cold_high_cap, where almost no power was left to divide. The schematic gave
-20.50 dBm and a duty of 36.44% at slow_cold. The nominal carrier was unaffected: the extracted
duty stayed within 40.2 to 41.2% at the five corners.

Cause
-----

The four single-finger signal units put 11.0 fF of wiring on x1, 3.1 fF of it to inp, where it
acts as Miller feedback. With the carrier 3 dB low at slow_cold the signal inverter has about
0.24 V of overdrive at the bottom of each period, and x1 only reached 0.66 V in 32.5% of the
period. x2 and rx_out then cut the pulse to 14.4% and the driver to nothing. In copies of the
extracted netlist (cw_weak at slow_cold, runs/receiver-margin.md), deleting the x1-to-inp
capacitor alone gave a gate duty of 33.3%, deleting x1's other wiring 35.9%, and deleting both
38.3%. More current was not the answer: five, six or eight units gave 0 to 28%, and six units
with a ratio of 0.27 gave 31.9% and -21.94 dBm, 0.06 dB inside the row.

Fix
---

Each signal device is now drawn as two fingers of the replica's width about one shared drain,
two NMOS and two PMOS in place of four of each. That halves x1's drops and drain junction and
moves the gate's drop away from the drain's. x1 now carries 7.6 fF, 0.9 fF of it to inp, and the
extracted cw_weak gives -20.91 dBm at 35.0% at slow_cold and -21.10 dBm at 34.5% at
slow_cold_high_cap (runs/receiver-margin.md, "Drawn signal devices"). The divider ratio stays at
0.29, so the nominal duty keeps its distance from the 45% edge under mismatch.
