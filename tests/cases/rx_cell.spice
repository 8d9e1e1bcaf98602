* made-up receiver: a replica of 1 mS through a 1 kohm, 1 pF gate pole into 100 kohm and 1 pF at trip

.subckt stadua_rx vdd1 vss carrier en rx_out
XMNR trip trip vss vss transconductor
Rtrip trip vss 100k
Ctrip trip vss 1p
Rrx rx_out vss 1meg
.ends stadua_rx

.subckt transconductor d g s b
Rgate g gate_inner 1k
Cgate gate_inner s 1p
Ggm d s gate_inner s 1m
.ends transconductor
