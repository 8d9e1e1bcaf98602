* stadua_ook: OOK transmission gate with pull-downs

.subckt stadua_ook vdd1 vss rx_out data en drv_in

* control inverters, minimum size because data and en are slow
XMPD data_b data vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMND data_b data vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPE en_b en vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNE en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* pass enable, data and en
* The NAND's NMOS are 1 um at L 0.26 um so that pass_b holds while the pass PMOS's gate
* couples each rx_out edge into it.
XMPK1 pass_b data vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMPK2 pass_b en vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNK1 pass_b data nand_mid vss sg13_lv_nmos w=1u l=0.26u
XMNK2 nand_mid en vss vss sg13_lv_nmos w=1u l=0.26u
XMPP pass pass_b vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u
XMNP pass pass_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* transmission gate
* One device each way, keyed by the NAND, because a stacked pair is too slow
* through mid-rail at slow_cold. The NMOS uses L 0.26 um for its lower threshold.
XMNPASS rx_out pass drv_in vss sg13_lv_nmos w=1u l=0.26u
XMPPASS rx_out pass_b drv_in vdd1 sg13_lv_pmos w=3u l=0.13u

* pull-downs, enough to hold drv_in against the off gate's leakage
XMNOFFD drv_in data_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMNOFFE drv_in en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends stadua_ook
