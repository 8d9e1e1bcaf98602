* stadua_switch: class-F NMOS switch

.subckt stadua_switch gate drain vss
XMSW drain gate vss vss sg13_lv_nmos w=32u l=0.13u ng=16
.ends stadua_switch
