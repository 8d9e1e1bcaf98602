* pad_esd: made-up carrier pad driven by a sine current into its diode pair, under stadua_tx's names
* Between the diodes' turn-on the pad node holds only 0.1 fF, so the pad sits one diode drop
* at amplitude below vss or above vdd1 for most of each half period.
.param amplitude=4u cj=0
.model below d is=1e-14 n=1 cjo={cj}
.model above d is=1e-16 n=1

.subckt diodevss_2kv vdd pad vss
diodevss_2kv vss pad below
.ends diodevss_2kv

.subckt diodevdd_2kv vdd pad vss
diodevdd_2kv pad vdd above
.ends diodevdd_2kv

.subckt pad die vdd1 vss
XESDN vdd1 die vss diodevss_2kv
XESDP vdd1 die vss diodevdd_2kv
Cmetal die vss 0.1f
.ends pad

.subckt stadua_tx vdd1 vss
Idrive vss carrier_pad sin(0 {amplitude} 315e6)
XPCAR carrier_pad vdd1 vss pad
.ends stadua_tx

Vvdd1 vdd1 0 0.8
XTX vdd1 0 stadua_tx

.save v(xtx.carrier_pad) @d.xtx.xpcar.xesdn.diodevss_2kv[id] @d.xtx.xpcar.xesdn.diodevss_2kv[capcur]
.control
set filetype=ascii
tran 10p 300n 0 10p
write pad_esd.raw
.endc
.end
