Pass gate control kicked by its own signal
==========================================

Symptom
-------

With the carrier 3 dB low at slow_cold_high_cap the switch gate never passed VDD1/2, although
rx_out swung 0.04 to 0.74 V. drv_in rose to about 0.48 V and then stalled there for some
600 ps while rx_out sat at 0.74 V.

Cause
-----

The gate of the PMOS pass device (pass_b) is held low only by the NAND of data and en, whose
NMOS pair was 0.3 um wide at minimum length. Every rising edge of rx_out couples through the pass
device's gate capacitance into pass_b, which jumped to 0.31 V and took most of the pulse to
recover. The PMOS then had too little drive to finish the edge. At nominal carrier the pulse was
long enough to hide this.

Fix
---

The NAND's NMOS pair in stadua_ook is now 1 um at L 0.26 um, the strongest NMOS at slow_cold.
pass_b now moves by less than 30 mV on an edge, and drv_in follows rx_out to the rail.
