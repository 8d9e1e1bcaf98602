* coil: off-chip lumped inductor, Q of 15 at 315 MHz

.subckt coil a b l=10n
* series loss fixed at the carrier, so Q rises with frequency (45 at 945 MHz)
L1 a mid {l}
R1 mid b {2*3.14159265*315e6*l/15}
.ends coil
