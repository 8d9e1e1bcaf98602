* made-up stadua_core: a fixed load on vdd1

.subckt stadua_core vdd1 vss
R1 vdd1 vss 80k
.ends stadua_core
