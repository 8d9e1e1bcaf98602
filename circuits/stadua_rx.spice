* stadua_rx: AC-coupled carrier receiver biased from a replica inverter

.subckt stadua_rx vdd1 vss carrier en rx_out

* input coupling, 0.18 pF, passes 82% of the pad's swing to inp at typical
XCIN carrier inp cap_cmim w=11u l=11u

* enable
XMPE en_b en vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNE en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* replica
* One unit of the signal inverter, gate tied to drain, so trip sits at the unit's trip point.
* XMPR1 and XMNR1 must match the fingers of XMPS1, XMPS2, XMNS1 and XMNS2: same finger sizes,
* placed side by side in one orientation. Header and footer switch the replica off while en is low.
XMHR rtop en_b vdd1 vdd1 sg13_lv_pmos w=0.6u l=0.13u
XMPR1 trip trip rtop vdd1 sg13_lv_pmos w=1.2u l=0.26u
XMNR1 trip trip rfoot vss sg13_lv_nmos w=0.3u l=0.26u
XMFR rfoot en vss vss sg13_lv_nmos w=0.3u l=0.13u

* offset divider
* inp sits 0.29 of the way from trip to VDD1, about 0.12 V above the trip point, so the
* switch gate is high for about 41% of the carrier period. XRC takes from trip about
* the current that the divider feeds in, because a slow_cold replica unit carries only 31 nA.
* The three resistors must match: same width, side by side.
XRA trip inp vss rhigh w=0.5u l=140u
XRB inp vdd1 vss rhigh w=0.5u l=343u
XRC trip cfoot vss rhigh w=0.5u l=410u
XMFC cfoot en vss vss sg13_lv_nmos w=0.3u l=0.13u

* signal inverter, four replica units
* The shared header is wide because it carries the edge current of all four units. At 3 um
* the inverter's duty at slow_cold fell by 1.2 points.
* Each device is two fingers of the replica's width about one shared drain. Drawn as four
* single-finger units, x1 carried 11.0 fF of wiring, 3.1 fF of it to inp, and the gate
* stopped switching with the carrier 3 dB low at slow_cold (doc/failures/signal-drain-wiring.rst).
XMHS stop en_b vdd1 vdd1 sg13_lv_pmos w=6u l=0.13u
XMPS1 x1 inp stop vdd1 sg13_lv_pmos w=2.4u l=0.26u ng=2
XMNS1 x1 inp vss vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XMPS2 x1 inp stop vdd1 sg13_lv_pmos w=2.4u l=0.26u ng=2
XMNS2 x1 inp vss vss sg13_lv_nmos w=0.6u l=0.26u ng=2

* buffers to the OOK gate and driver
* PMOS at 0.13 um and NMOS at 0.26 um, about 2.2 to 1 in width, are balanced at typical. The
* longer NMOS is less sensitive to length mismatch, which sets most of the duty's spread.
XMP2 x2 x1 vdd1 vdd1 sg13_lv_pmos w=1.2u l=0.13u
XMN2 x2 x1 vss vss sg13_lv_nmos w=0.55u l=0.26u
XMP3 rx_out x2 vdd1 vdd1 sg13_lv_pmos w=3u l=0.13u
XMN3 rx_out x2 vss vss sg13_lv_nmos w=1.35u l=0.26u

.ends stadua_rx
