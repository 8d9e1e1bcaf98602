* drain network: 2 pF shunt, then 30 ohm in series to the 50 ohm load
.subckt tx out
C1 drain 0 2p
R2 drain out 30
.ends tx

Xtx out tx
Rload out 0 50

* test current tied to the drain by its flattened name, as in the network bench
Idrain 0 inject dc 0 ac 1
Vsense xtx.drain inject 0

.control
set filetype=ascii
ac lin 10 315e6 3150e6
write drain_network.raw v(xtx.drain) v(out) i(vsense)
.endc
.end
