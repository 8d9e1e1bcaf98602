* stadua_driver: tapered inverter pair to the switch gate

.subckt stadua_driver vdd1 vss drv_in gate

* first stage, balanced at typical like the receiver's buffers
XMP1 n1 drv_in vdd1 vdd1 sg13_lv_pmos w=2u l=0.13u
XMN1 n1 drv_in vss vss sg13_lv_nmos w=0.9u l=0.26u

* output stage, taper about 3 to the 32 um switch
* Sized for short gate edges at the slow corners, where a slow edge keeps the switch half on
* and costs drain efficiency (runs/receiver-margin.md, cuts H and I).
XMP2 gate n1 vdd1 vdd1 sg13_lv_pmos w=7u l=0.13u
XMN2 gate n1 vss vss sg13_lv_nmos w=3u l=0.26u

.ends stadua_driver
