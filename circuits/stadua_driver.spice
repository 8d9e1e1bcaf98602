* stadua_driver: tapered inverter chain to the switch gate

.subckt stadua_driver vdd1 vss drv_in gate

* first stage, trip point raised above the receiver's idle level
XMP1 n1 drv_in vdd1 vdd1 sg13_lv_pmos w=1u l=0.13u
XMN1 n1 drv_in vss vss sg13_lv_nmos w=0.15u l=0.26u

XMP2 n2 n1 vdd1 vdd1 sg13_lv_pmos w=1u l=0.13u
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u

XMP3 n3 n2 vdd1 vdd1 sg13_lv_pmos w=3u l=0.13u
XMN3 n3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u

XMP4 gate n3 vdd1 vdd1 sg13_lv_pmos w=8u l=0.13u
XMN4 gate n3 vss vss sg13_lv_nmos w=4u l=0.13u

.ends stadua_driver
