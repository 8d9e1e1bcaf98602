* ideal off-chip coil

.subckt coil a b l=10n
L1 a b {l}
.ends coil
