* core_gate: switch gate at a set duty, which may drift over the run, with VDD1 at 0.8 V
.param duty=0.4 drift=0

* high while sin(wt) lies above cos(pi duty), which is exactly the duty's share of a period
.subckt core
Bgate gate 0 v = 0.4 + 0.4 * tanh((sin(2 * pi * 315e6 * time) - cos(pi * (duty + drift * time / 150n))) / 0.01)
.ends core

.subckt tx
Xcore core
.ends tx

Vvdd1 vdd1 0 0.8
Xtx tx

.control
set filetype=ascii
tran 5p 150n 40n 5p
write core_gate.raw v(vdd1) v(xtx.xcore.gate)
.endc
.end
