* stadua_core: receiver, OOK gate, driver, class-F switch and on-chip capacitors

.subckt stadua_core vdd1 vss carrier data en drain trap out h2 h3

XRX vdd1 vss carrier en rx_out stadua_rx
XOOK vdd1 vss rx_out data en drv_in stadua_ook
XDRV vdd1 vss drv_in gate stadua_driver
XSW gate drain vss stadua_switch

* match and harmonic capacitors
XCDC drain trap cap_cmim w=25.8u l=25.8u
XC3 trap out cap_cmim w=21.7u l=21.7u
XC1 out vss cap_cmim w=25.5u l=25.5u
XC2A out h2 cap_cmim w=51.6u l=51.6u
XC2B out h2 cap_cmim w=51.6u l=51.6u
XCH3A out h3 cap_cmim w=48.6u l=48.6u
XCH3B out h3 cap_cmim w=48.6u l=48.6u

* VDD1 decoupling
XCDEC1 vdd1 vss cap_cmim w=40.8u l=40.8u
XCDEC2 vdd1 vss cap_cmim w=40.8u l=40.8u

* estimated wire loads
XWRX rx_out vss cparasitic c=5f
XWDRV drv_in vss cparasitic c=5f
XWGATE gate vss cparasitic c=10f
XWDRAIN drain vss cparasitic c=20f

.ends stadua_core
