* stadua_ook: OOK transmission gate with pull-downs

.subckt stadua_ook vdd1 vss rx_out data en drv_in

* control inverters
XMPD data_b data vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMND data_b data vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPE en_b en vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNE en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* pass path, open only with data and en both high
XMNPASS1 rx_out data npass vss sg13_lv_nmos w=1u l=0.13u
XMNPASS2 npass en drv_in vss sg13_lv_nmos w=1u l=0.13u
XMPPASS1 rx_out data_b ppass vdd1 sg13_lv_pmos w=2u l=0.13u
XMPPASS2 ppass en_b drv_in vdd1 sg13_lv_pmos w=2u l=0.13u

* pull-downs
XMNOFFD drv_in data_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNOFFE drv_in en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends stadua_ook
