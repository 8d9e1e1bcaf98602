* known harmonics: 100 mV at 315 MHz, 10 mV at 630 MHz, 3.162 mV at 945 MHz
V1 a 0 sin(0 0.1 315e6)
V2 b a sin(0 0.01 630e6 0 0 40)
V3 out b sin(0 3.16228e-3 945e6 0 0 -70)
R1 out 0 50
.control
set filetype=ascii
tran 20p 300n 50n 20p
write harmonics.raw v(out)
.endc
.end
