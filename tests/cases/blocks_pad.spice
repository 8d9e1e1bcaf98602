* made-up package parts: a bond wire, and a pad with its bond and a load to vss

.subckt bond die board
L1 die mid 1n
R1 mid board 0.07
.ends bond

.subckt pad die board vdd1 vss
C1 die vss 100f
XWIRE die board bond
.ends pad
