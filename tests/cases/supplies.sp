* stage-like supplies: 10 uW out, 29.4 uW from VDD1, 30.8 uW from VDD2, gate at 40% duty

.subckt core drain
* gate high 1.2698 ns of 3.1746 ns at its 50% points, so 40%
Vgate gate 0 pulse(0 0.8 0 50p 50p 1.2198n 3.1746n)
* drain at 0.1 V when the gate rises and 0.3 V when it falls
Vdrain drain 0 pulse(0.1 0.3 0.5n 50p 50p 1.5n 3.1746n)
.ends core

.subckt tx
Xcore drain core
.ends tx

Vvdd1 vdd1 0 0.8
Rvdd1 vdd1 0 21.77k
Vvdd2 vdd2 0 0.25
Rvdd2 vdd2 0 2.029k
Vout out 0 sin(0 31.6228e-3 315e6)
Rload out 0 50
Xtx tx
.control
set filetype=ascii
tran 20p 300n 50n 20p
write supplies.raw v(out) v(vdd1) i(vvdd1) v(vdd2) i(vvdd2) v(xtx.xcore.gate) v(xtx.drain)
.endc
.end
