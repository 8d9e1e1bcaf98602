* stadua_driver: tapered inverter pair to the switch gate

.subckt stadua_driver vdd1 vss drv_in gate

* first stage, about 2 um of gate on drv_in
* NMOS at L 0.26 um is strongest at slow_cold, where it widens the gate pulse
XMP1 n1 drv_in vdd1 vdd1 sg13_lv_pmos w=1.2u l=0.13u
XMN1 n1 drv_in vss vss sg13_lv_nmos w=0.95u l=0.26u

* output stage, taper 4 to the 32 um switch
XMP2 gate n1 vdd1 vdd1 sg13_lv_pmos w=5u l=0.13u
XMN2 gate n1 vss vss sg13_lv_nmos w=3u l=0.13u

.ends stadua_driver
