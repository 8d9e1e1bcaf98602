* receiver replica loop opened at its gates, at the bench's hierarchy
.include CELLS

.subckt core
Xrx 0 0 0 0 rx_out stadua_rx
.ends core

.subckt tx
Xcore core
.ends tx

Xtx tx

.save v(xtx.xcore.xrx.trip) v(xtx.xcore.xrx.trip_loop) i(v.xtx.xcore.xrx.vloop)
.control
set filetype=ascii
ac dec 40 1k 10G
write rx_injection.raw
.endc
.end
