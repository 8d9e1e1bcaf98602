* made-up stadua_tx for the fit: data keys an envelope through an RC of 3 ns, and the load
* amplitude and the supply currents are linear in the supplies, not in the carrier. The
* core sits behind supply and ground bonds.

.subckt stadua_tx vdd1 vdd2 vss carrier data en out
XCORE vdd1_die vss_die stadua_core
XBVDD1 vdd1_die vdd1 bond
XBVSS vss_die vss bond
Bkey key vss V = (v(data, vss) > 0.5 * v(vdd1, vss)) && (v(en, vss) > 0.5 * v(vdd1, vss)) ? 1 : 0
Rkey key envelope 3k
Cenvelope envelope vss 1p
Bout source vss V = 2 * (0.01 * v(vdd1, vss) + 0.14 * v(vdd2, vss)) * v(envelope, vss) * sin(2 * pi * 315e6 * time)
Rout source out 50
Bvdd1 vdd1 vss I = 25u * v(vdd1, vss) * v(envelope, vss)
Bvdd2 vdd2 vss I = v(vdd2, vss) * (400u * v(envelope, vss) + 1.4n)
.ends stadua_tx
