* made-up receiver: inverting gain of 100 with a pole at its output, R_fb into C_in

.subckt stadua_rx vdd1 vss carrier en rx_out
Einv x1_internal vss inp vss -100
Rout x1_internal x1 1k
Cout x1 vss 10.6p
XRFB inp x1 vss feedback
Cin inp vss 1p
Rrx rx_out vss 1meg
.ends stadua_rx

.subckt feedback a b body
R1 a b 1meg
.ends feedback
