* stadua_switch: class-F NMOS switch

.subckt stadua_switch gate drain vss

* two halves of 8 fingers of 2 um, mirrored in one row so the gate strap is fed from both ends
XMSWA drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XMSWB drain gate vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends stadua_switch
