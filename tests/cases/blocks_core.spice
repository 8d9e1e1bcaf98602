* made-up stadua_core: the four blocks with decoupling, a wire load and a carrier path to the load

.subckt stadua_core vdd1 vss carrier data en drain out
XRX vdd1 vss carrier en rx_out stadua_rx
XOOK vdd1 vss rx_out data en drv_in stadua_ook
XDRV vdd1 vss drv_in gate stadua_driver
XSW gate drain vss stadua_switch
XCDEC vdd1 vss cap c=6p
XWGATE gate vss cap c=15f
XPATH carrier out vss path
.ends stadua_core
