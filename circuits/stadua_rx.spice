* stadua_rx: self-biased AC-coupled carrier receiver

.subckt stadua_rx vdd1 vss carrier en rx_out

* input coupling, about 0.5 pF against some 50 fF of inverter gate
XCIN carrier inp cap_cmim w=18u l=18u

* self-biased inverter
* Lengths of 0.5 um (NMOS) and 0.26 um (PMOS) avoid the high threshold of
* minimum-length devices. At slow_cold the pair then carries about ten times the
* current, and the spread from slow_cold to fast_hot falls to about 4x.
XMP x1 inp vdd1 vdd1 sg13_lv_pmos w=16u l=0.26u
XMN x1 inp foot vss sg13_lv_nmos w=2u l=0.5u
XRFB inp x1 vss rhigh w=0.5u l=100u

* idle offset
* The pull-up forms a divider with XRFB, so x1 idles about 45 mV below its own
* input and below the trip point of x2, at every corner. An idle receiver then
* reads as low, and the carrier's high half is shortened toward 35 to 45% duty.
XRPU vdd1 inp vss rhigh w=0.5u l=800u

* enable footer and clamp
* The footer is wide enough to drop only a few mV under x1's current, and the
* clamp is minimum because it holds x1 only while the footer is off.
XMFOOT foot en vss vss sg13_lv_nmos w=2u l=0.13u
XMCLAMP x1 en vdd1 vdd1 sg13_lv_pmos w=0.5u l=0.13u

* gain stage
* The NMOS length matches x1 so the trip point tracks. The minimum-length PMOS is
* weak at slow_cold, which lowers the trip there and widens the short pulse.
XMP2 x2 x1 vdd1 vdd1 sg13_lv_pmos w=3u l=0.13u
XMN2 x2 x1 vss vss sg13_lv_nmos w=0.4u l=0.5u

* output buffer
* Sized to drive the transmission gate, the wire and the driver's 2 um of gate
* rail to rail.
XMP3 rx_out x2 vdd1 vdd1 sg13_lv_pmos w=2u l=0.26u
XMN3 rx_out x2 vss vss sg13_lv_nmos w=0.7u l=0.13u

.ends stadua_rx
