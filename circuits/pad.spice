* pad: bond pad with the kit's ESD pair and its bond wire; supply_pad and bond for the rest

* 1 mm of 25 um gold wire: about 1 nH, the usual 1 nH/mm for a wire at normal loop height.
* Its resistance at 315 MHz is 0.07 ohm, from gold's 2.4e-8 ohm m over a skin depth of
* 4.4 um. Mutual inductance between wires is not modelled.
.subckt bond die board l=1n r=0.07
LBOND die mid {l}
RBOND mid board {r}
.ends bond

* 50 fF of pad metal to the substrate, which reaches the pad ring's ties through about
* 1 kohm: rho/4r is 2.8 kohm for a disc of the pad's area into 50 ohm cm (Process
* Specification, 2.13), and ties at the pad's edge take about two thirds off. Without that
* resistance every transient ran about 2.7 times slower (doc/failures/pad-metal-timestep.rst).
.subckt supply_pad die board vss
XMETAL die substrate cparasitic c=50f
RSUBSTRATE substrate vss 1k
XWIRE die board bond
.ends supply_pad

* The diodes come from the kit's ESD library, which signoff's header loads with the corner.
* At zero bias they hold 33 fF to vss and 30 fF to vdd1, and the pad metal 50 fF.
.subckt pad die board vdd1 vss
XESDN vdd1 die vss diodevss_2kv
XESDP vdd1 die vss diodevdd_2kv
XMETAL die substrate cparasitic c=50f
RSUBSTRATE substrate vss 1k
XWIRE die board bond
.ends pad
