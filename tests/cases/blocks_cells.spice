* made-up block cells: each draws a set VDD1 current, the switch a set VDD2 current

.subckt stadua_rx vdd1 vss carrier en rx_out
R1 vdd1 vss 80k
R2 rx_out vss 1meg
.ends stadua_rx

.subckt stadua_ook vdd1 vss rx_out data en drv_in
R1 vdd1 vss 1.6meg
R2 drv_in vss 1meg
.ends stadua_ook

.subckt stadua_driver vdd1 vss drv_in gate
R1 vdd1 vss 16k
R2 gate vss 1meg
.ends stadua_driver

.subckt stadua_switch gate drain vss
R1 drain vss 1k
.ends stadua_switch
