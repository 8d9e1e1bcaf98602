* no carrier: 1 uA from VDD2, 8 uW from VDD1, gate held at 0.2 V, input settled at 0.45 V
.param early=3m late=2m

.subckt rx
Binp inp 0 v = time < 300n ? 0.8 - 1.0e6 * time * 0.35 / 0.3 : 0.45
.ends rx

.subckt core
Xrx rx
Vgate gate 0 pwl(0 0 30n 0 35n 0.2)
.ends core

.subckt tx
Xcore core
.ends tx

* en crosses 0.4 V at 22.5 ns
Ven en 0 pwl(0 0 20n 0 25n 0.8)
Ren en 0 1meg
Xtx tx

Vvdd1 vdd1 0 0.8
Rvdd1 vdd1 0 80k
Vvdd2 vdd2 0 0.25
Rvdd2 vdd2 0 250k

* start-up spikes on VDD2, one before en and two after it, all ahead of the averaging window
Ibefore vdd2 0 pulse(0 5m 5n 1n 1n 1n 1)
Iearly vdd2 0 pulse(0 {early} 100n 1n 1n 1n 1)
Ilate vdd2 0 pulse(0 {late} 400n 1n 1n 1n 1)

.control
set filetype=ascii
tran 100p 1u 0 100p
write idle_supplies.raw v(en) v(xtx.xcore.xrx.inp) v(xtx.xcore.gate) v(vdd1) i(vvdd1) v(vdd2) i(vvdd2)
.endc
.end
