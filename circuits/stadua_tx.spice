* stadua_tx: core with off-chip coils and pad loads

.subckt stadua_tx vdd1 vdd2 vss carrier data en out

XCORE vdd1 vss carrier_pad data en drain trap out h2 h3 stadua_core

* carrier step-up
* 88 nH in series with about 2.6 pF at the pad (XCPAD in the core, pad, wire and C_in) gives a
* loaded Q of about 2.8. Tuned near 330 MHz, a little above the carrier, because there the 10%
* capacitor corner moves the gain least.
XLIN carrier carrier_pad coil l=88n

* off-chip coils
* L_ch is kept low because it must also resonate about 0.1 pF of switch, strap and pad on the
* drain. At 205 nH the drain lags and the switch turns on with it near 0.5 V at fast_hot.
XLCH drain vdd2 coil l=190n
XL3 trap out coil l=40n
XL1 out vss coil l=13n
XL2 h2 vss coil l=8n
XLH3 h3 vss coil l=4n

* pad loads
XPVDD1 vdd1 vss cparasitic c=50f
XPCAR carrier_pad vss cparasitic c=50f
XPDATA data vss cparasitic c=50f
XPEN en vss cparasitic c=50f
XPDRAIN drain vss cparasitic c=50f
XPTRAP trap vss cparasitic c=50f
XPOUT out vss cparasitic c=50f
XPH2 h2 vss cparasitic c=50f
XPH3 h3 vss cparasitic c=50f

.ends stadua_tx
