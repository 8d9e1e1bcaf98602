* 1-0-1 at 1 Mb/s with the two ones at set amplitudes and the zero at -80 dBm
.param first=31.6228e-3 third=28.1838e-3
Vdata data 0 pwl(0 0 100n 0 105n 0.8 1.1u 0.8 1.105u 0 2.1u 0 2.105u 0.8 3.1u 0.8 3.105u 0)
Rdata data 0 1meg
Bout out 0 v = (time < 1.1u ? first : (time < 2.1u ? 31.6228e-6 : third)) * sin(2*pi*315e6*time)
Rload out 0 50
Vvdd1 vdd1 0 0.8
Rvdd1 vdd1 0 100k
Vvdd2 vdd2 0 0.25
Bvdd2 vdd2 0 i = v(data) > 0.4 ? 100u : 0.1u
.control
set filetype=ascii
tran 50p 3.1u 0 50p
write pattern.raw v(out) v(data) v(vdd1) i(vvdd1) v(vdd2) i(vvdd2)
.endc
.end
