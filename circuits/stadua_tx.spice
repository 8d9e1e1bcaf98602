* stadua_tx: core with off-chip coils and pad loads

.subckt stadua_tx vdd1 vdd2 vss carrier data en out

XCORE vdd1 vss carrier_pad data en drain trap tank h2 h3 stadua_core

* carrier step-up
* 88 nH in series with about 2.6 pF at the pad (XCPAD in the core, the pad and C_in) gives a
* loaded Q of about 2.8. Tuned near 330 MHz, a little above the carrier, because there the 10%
* capacitor corner moves the gain least.
XLIN carrier carrier_pad coil l=88n

* off-chip coils
* L_ch also resonates about 0.1 pF of switch, strap and pad on the drain. At 300 nH the drain
* is 21 to 28 degrees inductive at f0 at the five corners (network bench), so it has swung low
* before the switch turns on.
XLCH drain vdd2 coil l=300n
XL3 trap tank coil l=53n
XL1 tank vss coil l=59n
XL2 h2 vss coil l=20n
XLH3 h3 vss coil l=21.5n

* low-pass section from the core's out pad (tank) to the 50 ohm port
XL4 tank out coil l=51n

* pad loads
XPVDD1 vdd1 vss cparasitic c=50f
XPCAR carrier_pad vss cparasitic c=50f
XPDATA data vss cparasitic c=50f
XPEN en vss cparasitic c=50f
XPDRAIN drain vss cparasitic c=50f
XPTRAP trap vss cparasitic c=50f
XPOUT tank vss cparasitic c=50f
XPH2 h2 vss cparasitic c=50f
XPH3 h3 vss cparasitic c=50f

.ends stadua_tx
