* stadua_tx: core in its package, with the off-chip coils

.subckt stadua_tx vdd1 vdd2 vss carrier data en out

* Nets inside the package keep the core's names (drain, trap, tank, h2, h3, carrier_pad),
* so benches probe the die. Their board sides end in _board.
XCORE vdd1_die vss_die carrier_pad data_die en_die drain trap tank h2 h3 vss_carrier stadua_core

* carrier step-up
* 88 nH in series with about 2.6 pF at the pad (XCPAD in the core, the pad and C_in) gives a
* loaded Q of about 2.8. Tuned near 330 MHz, a little above the carrier, because there the 10%
* capacitor corner moves the gain least.
XLIN carrier carrier_board coil l=88n

* off-chip coils
* L_ch also resonates about 0.1 pF of switch, strap and pad on the drain. At 300 nH the drain
* is 21 to 28 degrees inductive at f0 at the five corners (network bench), so it has swung low
* before the switch turns on.
XLCH drain_board vdd2 coil l=300n
XL3 trap_board tank_board coil l=53n
XL1 tank_board vss coil l=59n
XL2 h2_board vss coil l=20n
XLH3 h3_board vss coil l=21.5n

* low-pass section from the core's out pad (tank) to the 50 ohm port
XL4 tank_board out coil l=51n

* supply and ground pads
XPVDD1 vdd1_die vdd1 vss_die supply_pad
XBVSS vss_die vss bond
* The carrier's ground takes XCPAD's return current (about 3 mA) to the board on a wire of
* its own. Its only path on the die is XCPAD, so it has the ESD pair of a signal pad.
XPCARGND vss_carrier vss vdd1_die vss_die pad

* signal pads
XPCAR carrier_pad carrier_board vdd1_die vss_die pad
XPDATA data_die data vdd1_die vss_die pad
XPEN en_die en vdd1_die vss_die pad
XPDRAIN drain drain_board vdd1_die vss_die pad
XPTRAP trap trap_board vdd1_die vss_die pad
XPOUT tank tank_board vdd1_die vss_die pad
XPH2 h2 h2_board vdd1_die vss_die pad
XPH3 h3 h3_board vdd1_die vss_die pad

.ends stadua_tx
