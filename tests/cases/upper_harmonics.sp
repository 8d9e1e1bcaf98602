* upper harmonics: 100 mV at 315 MHz, 4th to 10th at set levels
V1 a 0 sin(0 0.1 315e6)
V4 b a sin(0 {h4} 1260e6 0 0 30)
V5 c b sin(0 {h5} 1575e6 0 0 -60)
V6 d c sin(0 {h6} 1890e6 0 0 90)
V7 e d sin(0 {h7} 2205e6 0 0 10)
V8 f e sin(0 {h8} 2520e6 0 0 -120)
V9 g f sin(0 {h9} 2835e6 0 0 45)
V10 out g sin(0 {h10} 3150e6 0 0 -20)
R1 out 0 50
.param h4=0.891m h5=2.239m h6=0.562m h7=1.413m h8=0.355m h9=1.122m h10=0.708m
.control
set filetype=ascii
tran 5p 100n 20n 5p
write upper_harmonics.raw v(out)
.endc
.end
