* made-up stadua_tx: core behind supply and ground bonds, with the choke on a drain pad

.subckt stadua_tx vdd1 vdd2 vss carrier data en out
XCORE vdd1_die vss_die carrier data en drain out stadua_core
XBVDD1 vdd1_die vdd1 bond
XBVSS vss_die vss bond
XPDRAIN drain drain_board vdd1_die vss_die pad
XLCH drain_board vdd2 coil l=190n
XPVDD1 vdd1_die vss_die cap c=50f
.ends stadua_tx
