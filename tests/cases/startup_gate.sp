* startup: input steps to its bias 210 ns after en, gate switches at 40% duty from 100 ns
.param settle=232.5n gate_start=100n early=1.2m late=0.9m

.subckt rx
Binp inp 0 v = (time < settle ? 0.8 : 0.5) + 0.05 * sin(2 * pi * 315e6 * time)
.ends rx

.subckt core
Xrx rx
Vgate gate 0 pulse(0 0.8 {gate_start} 50p 50p 1.2198n 3.1746n)
.ends core

.subckt tx
Xcore core
.ends tx

* en crosses 0.4 V at 22.5 ns
Ven en 0 pwl(0 0 20n 0 25n 0.8)
Ren en 0 1meg
Xtx tx

* VDD2 draws 200 uA with 300 uA of carrier ripple, plus a spike before en and two after it
Vvdd2 vdd2 0 0.25
Bripple vdd2 0 i = 200u + 300u * sin(2 * pi * 315e6 * time)
Ibefore vdd2 0 pulse(0 3m 10n 1n 1n 4n 1)
Iearly vdd2 0 pulse(0 {early} 100n 1n 1n 4n 1)
Ilate vdd2 0 pulse(0 {late} 650n 1n 1n 4n 1)

.control
set filetype=ascii
tran 50p 800n 0 50p
write startup_gate.raw v(en) v(xtx.xcore.xrx.inp) v(xtx.xcore.gate) i(vvdd2)
.endc
.end
