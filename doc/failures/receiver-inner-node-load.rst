Receiver duty falls off a cliff with wiring on x1 and x2
========================================================

Symptom
-------

On the first drawn core the core bench printed no duty at slow_cold, because the switch gate
never reached VDD1/2. rx_out swung only 0.45 V about a mean of 0.10 V, so the OOK gate passed
pulses too narrow for the driver. The schematic gave 44.3% at the same corner, and the
extracted core 41.4% at typical.

Cause
-----

The receiver was sized with no wire load on its inner nodes, and at slow_cold its duty has no
room for one. On the schematic, 2 fF from x1 to vss moves the core bench's duty from 44.3% to
42.2%, 5 fF to 34.9%, 2 fF on x2 to 40.4%, and 5 fF on x2 stops the gate. The first cut put
12.2 fF of wiring on x1 and 7.8 fF on x2. About half of it was coupling between a device's
gate and drain drops 0.31 um apart on Metal2, between the feedback resistor's two Metal4
drops, and between neighbouring channel tracks at 0.6 um pitch.

Fix
---

The layout was made as light as we could make it without changing a device. Gate contacts
now sit 1.0 um beside the drain, the channel tracks are 0.2 um wide at 1.2 um pitch, the
resistors sit just above the row, and the two inp ends are joined before one drop. XRFB is
drawn as ten 10 um segments, so the kit's model spreads its body capacitance along it
instead of lumping a quarter of it on x1. x1 now carries 9.7 fF of wiring and x2 5.2 fF, and
the extracted duty is 43.2% at typical, 35.3% at slow_cold and 42.7% at fast_hot
(`signoff run signoff/stadua_core.toml`). This is not a fix of the cause. One more fF on x1
takes slow_cold to 22%, and one more on x2 stops the gate. In the whole stage on the
extracted core, slow_cold gives -24.96 dBm and 9.87% global efficiency, so two binding rows
fail there. The receiver must be resized with at least 10 fF on x1 and x2 (runs/layout-core.md).

The replica-biased receiver that replaced this one was redrawn with 11.0 fF on x1 and 4.6 fF on
x2, and its extracted duty stays within 0.7 points of its schematic at the three corners
(runs/layout-core.md).
