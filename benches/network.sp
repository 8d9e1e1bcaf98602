* network: drain impedance and transfer to the load, stage held off
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/stadua_core.spice
.include $ROOT/circuits/pad.spice
.include $ROOT/circuits/stadua_tx.spice

* supplies
Vvdd1 vdd1 0 {vdd}
Vvdd2 vdd2 0 {vdd2}

* carrier source present but idle
Vcarrier carrier_src 0 0
Rcarrier carrier_src carrier 50

* data and enable held low, so the switch is off
Vdata data_src 0 0
Rdata data_src data 50
Ven en_src 0 0
Ren en_src en 50

XTX vdd1 vdd2 0 carrier data en out stadua_tx
Rload out 0 50

* With en low the receiver's divider floats, and at slow_cold with the carrier ground's ESD
* pair the operating point fails without a path from every node to ground.
.option rshunt=1e12

* The test current is tied to the drain by its flattened name (xtx.drain), which ngspice
* merges with the net inside stadua_tx. The series source reads the current actually delivered.
Idrain 0 inject dc 0 ac 1
Vsense xtx.drain inject 0

.save v(xtx.drain) v(out) i(vsense)
.control
set filetype=ascii
ac lin 10 315e6 3150e6
write network.raw
.endc
.end
