* stadua_core: receiver, OOK gate, driver, class-F switch and on-chip capacitors

.subckt stadua_core vdd1 vss carrier data en drain trap out h2 h3

XRX vdd1 vss carrier en rx_out stadua_rx
XOOK vdd1 vss rx_out data en drv_in stadua_ook
XDRV vdd1 vss drv_in gate stadua_driver
XSW gate drain vss stadua_switch

* carrier step-up shunt arm, 2.5 pF, with L_in off chip
XCPAD carrier vss cap_cmim w=41u l=41u

* L-section series arm, 1.14 pF, with L_ch as the shunt arm
XCDC drain trap cap_cmim w=27.52u l=27.52u

* third-harmonic trap, 0.71 pF across 40 nH
XC3 trap out cap_cmim w=21.7u l=21.7u

* fundamental tank, 2.7 pF
* We leave the tank about 1.8 pF heavy of resonance with 13 nH and the shorts. The low
* capacitor corner then pulls it back into tune, which offsets part of the power lost in C_dc.
XC1 out vss cap_cmim w=42.4u l=42.4u

* 630 MHz short, 8.0 pF with 8 nH
XC2A out h2 cap_cmim w=51.59u l=51.59u
XC2B out h2 cap_cmim w=51.59u l=51.59u

* 945 MHz short, 7.1 pF with 4 nH
XCH3A out h3 cap_cmim w=48.6u l=48.6u
XCH3B out h3 cap_cmim w=48.6u l=48.6u

* VDD1 decoupling, 6.0 pF
XCDEC1 vdd1 vss cap_cmim w=44.67u l=44.67u
XCDEC2 vdd1 vss cap_cmim w=44.67u l=44.67u

* estimated wire loads
XWCAR carrier vss cparasitic c=8f
XWDATA data vss cparasitic c=6f
XWEN en vss cparasitic c=10f
XWRX rx_out vss cparasitic c=4f
XWDRV drv_in vss cparasitic c=5f
XWGATE gate vss cparasitic c=15f
* wide strap from the switch row past C_dc to the drain pad
XWDRAIN drain vss cparasitic c=35f
XWTRAP trap vss cparasitic c=12f
XWOUT out vss cparasitic c=12f
XWH2 h2 vss cparasitic c=12f
XWH3 h3 vss cparasitic c=12f

.ends stadua_core
