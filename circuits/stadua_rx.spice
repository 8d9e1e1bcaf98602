* stadua_rx: AC-coupled carrier receiver biased from a replica inverter

.subckt stadua_rx vdd1 vss carrier en rx_out

* input coupling, 0.18 pF, passes 82% of the pad's swing to inp at typical
XCIN carrier inp cap_cmim w=11u l=11u

* enable
XMPE en_b en vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNE en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* unit inverter
* One finger of PMOS 1.2/0.26 um over one of NMOS 0.3/0.26 um, with 1.5 um of header and
* 2.4 um of footer for each unit. The replica is two units and the signal inverter four, each
* device two fingers about a shared drain, drawn in one array with the replica in the middle
* and a dummy finger at each end.

* replica
* The loop holds trip where the replica sinks what the resistors feed it, so a shift of the
* unit's trip point moves trip by T/(1+T) of itself, and inp by 0.71 of that. rx_loop's
* low-frequency gain T is 25.4 dB at typical and 12.1 dB at slow_cold, so trip follows 0.95
* and 0.80 of the shift, and the signal inverter's bias 0.67 and 0.57 of it. The offset
* between inp and the signal inverter's trip point takes up the rest.
* Header and footer switch it off while en is low, so the divider then holds trip and inp
* at VDD1.
XMHR rtop en_b vdd1 vdd1 sg13_lv_pmos w=3u l=0.13u ng=2
XMPR trip trip rtop vdd1 sg13_lv_pmos w=2.4u l=0.26u ng=2
XMNR trip trip rfoot vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XMFR rfoot en vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4

* offset divider
* inp sits 0.29 of the way from trip to VDD1, about 0.12 V above the trip point, so the
* switch gate is high for about 41% of the carrier period. XRC takes from trip about
* the current that the divider feeds in. The three resistors must match: same width, side
* by side.
XRA trip inp vss rhigh w=0.5u l=140u
XRB inp vdd1 vss rhigh w=0.5u l=343u
XRC trip cfoot vss rhigh w=0.5u l=410u
XMFC cfoot en vss vss sg13_lv_nmos w=0.3u l=0.13u

* signal inverter, four units
* Its footer is held on by VDD1, because with en low inp sits at VDD1 and the NMOS must then
* hold x1 low while the header is off.
XMHS stop en_b vdd1 vdd1 sg13_lv_pmos w=6u l=0.13u ng=3
XMPS1 x1 inp stop vdd1 sg13_lv_pmos w=2.4u l=0.26u ng=2
XMNS1 x1 inp sfoot vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XMPS2 x1 inp stop vdd1 sg13_lv_pmos w=2.4u l=0.26u ng=2
XMNS2 x1 inp sfoot vss sg13_lv_nmos w=0.6u l=0.26u ng=2
XMFS sfoot vdd1 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8

* array dummies
XMDN1 vss vss vss vss sg13_lv_nmos w=0.3u l=0.26u
XMDP1 vdd1 vdd1 vdd1 vdd1 sg13_lv_pmos w=1.2u l=0.26u
XMDN2 vss vss vss vss sg13_lv_nmos w=0.3u l=0.26u
XMDP2 vdd1 vdd1 vdd1 vdd1 sg13_lv_pmos w=1.2u l=0.26u

* buffers to the OOK gate and driver
* PMOS at 0.13 um and NMOS at 0.26 um. The longer NMOS is less sensitive to length mismatch.
* XMN3 is stronger than the balance needs, so rx_out falls early into the pass gate's load
* and the gate duty sits about 1.2 points lower, near the middle of its window (0.35 points
* for each 0.1 um at slow_cold_high_cap). A larger x2 would narrow the spread, but its gate
* slows x1, which the carrier 3 dB low cannot afford.
XMP2 x2 x1 vdd1 vdd1 sg13_lv_pmos w=1.2u l=0.13u
XMN2 x2 x1 vss vss sg13_lv_nmos w=0.55u l=0.26u
XMP3 rx_out x2 vdd1 vdd1 sg13_lv_pmos w=3u l=0.13u
XMN3 rx_out x2 vss vss sg13_lv_nmos w=1.7u l=0.26u ng=2

.ends stadua_rx
