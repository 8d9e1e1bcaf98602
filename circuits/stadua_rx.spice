* stadua_rx: self-biased AC-coupled carrier receiver

.subckt stadua_rx vdd1 vss carrier en rx_out

* input coupling
XCIN carrier inp cap_cmim w=18u l=18u

* self-biased inverter
XMP rx_out inp vdd1 vdd1 sg13_lv_pmos w=4u l=0.13u
XMN rx_out inp foot vss sg13_lv_nmos w=2u l=0.13u
XRFB inp rx_out vss rhigh w=0.5u l=100u

* enable footer and clamp
XMFOOT foot en vss vss sg13_lv_nmos w=4u l=0.13u
XMCLAMP rx_out en vdd1 vdd1 sg13_lv_pmos w=0.5u l=0.13u

.ends stadua_rx
