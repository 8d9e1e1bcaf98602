* made-up stadua_tx: core with the choke and a pad load

.subckt stadua_tx vdd1 vdd2 vss carrier data en out
XCORE vdd1 vss carrier data en drain out stadua_core
XLCH drain vdd2 coil l=190n
XPVDD1 vdd1 vss cap c=50f
.ends stadua_tx
