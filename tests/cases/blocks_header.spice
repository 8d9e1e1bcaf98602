* made-up corner header: supplies and the library cells the blocks use

.param vdd=0.8 vdd2=0.25

.subckt cap a b c=1p
C1 a b {c}
.ends cap

.subckt path a b body
R1 a b 1
.ends path
