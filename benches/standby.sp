arolow-sram standby: array leakage with every wordline low and precharge on

.include ../spice/row_decoder.spice
.include ../spice/array.spice
.include ../spice/column.spice
.include ../spice/replica_column.spice

* As in the other whole-array decks, the operating point goes straight to gmin stepping.
.option noopiter

* SUPPLIES
* The array and the replica column have their own source, so their current is read apart from the
* decoder's.
varray vdd_array 0 {vdd}
vperiphery vdd 0 {vdd}
vss vss 0 0

* IDLE INPUTS
* Held at their idle levels through a register's output resistance: wl_en and rd low, pre_n low.
rwl_en wl_en vss 2k
rrd rd vss 2k
rpre_left pre_n_left vss 2k
rpre_right pre_n_right vss 2k
ra1 a1 vss 2k
ra2 a2 vss 2k
ra3 a3 vss 2k
ra4 a4 vss 2k
rcode0 code0 vdd 1k
rcode1 code1 vdd 1k
rcode2 code2 vss 1k

xrows a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl done vdd vdd vdd vdd vdd vss row_decoder
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10
+ bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 pre_n_left pre_n_right vdd_array vss array
xreplica rbl rblb rwl pre_n_left vdd_array vss replica_column
.include state_array.spice

.save i(varray) i(vperiphery)
* KLU is left out, because it took 36 s of CPU at ff_hot here against 18 to 24 s with the default solver.
.tran 0.1n 20n
.meas tran array_current avg i(varray) from=15n to=20n
.meas tran decoder_current avg i(vperiphery) from=15n to=20n
.meas tran array_na param='-array_current*1e9'
.meas tran decoder_na param='-decoder_current*1e9'
