arolow-sram read energy: address-unique data written to all 32 words and read back at code 011 and 000

* Words 0 to 31 are written from E0 at 22.5 ns, one every 20 ns, and read at code 011 from 662.5 ns.
* The code pins change to 000 in the middle of an idle access (1312.5 ns), and the words are read
* again from 1322.5 ns. Each window starts 1.7 ns after its first read's E0 and spans 32 reads
* with their precharge.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/unique.vvp"] delay=1.6n
.include macro_harness.spice

aseq [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [code2_d code1_d code0_d pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer

* UNDERDRIVE CODE
adac_code [code2_d code1_d code0_d] [code2_s code1_s code0_s] to_analog
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k

* SUPPLIES
* One source a block of sram_core, and one for each part of the decoder. Together they are the
* macro supply. The row gates' source also feeds the drivers' bodies, and the wordlines' charge
* comes through the underdrive header.
vcontrol vdd_control 0 {vdd}
vpredecode vdd_predecode 0 {vdd}
venable vdd_enable 0 {vdd}
vrow_gates vdd_row_gates 0 {vdd}
vreplica vdd_replica 0 {vdd}
vunderdrive vdd_underdrive 0 {vdd}
varray vdd_array 0 {vdd}
vbits vdd_bits 0 {vdd}

* MACRO
* The blocks of sram_core, connected as there but for the supplies.
xcontrol pre_n sae done wr_en col_sel0 col_sel1 pre_n_left pre_n_right sae_left sae_right wr_en_b
+ wsel0 sel0_n wsel1 sel1_n vdd_control vss control
xrows a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl done vdd_predecode vdd_enable vdd_row_gates vdd_replica vdd_underdrive vss row_decoder
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10
+ bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 pre_n_left pre_n_right vdd_array vss array
xreplica rbl rblb rwl pre_n_left vdd_array vss replica_column
xbit0 bl0 blb0 bl1 blb1 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d0 q0 vdd_bits vss bit_slice
xbit1 bl2 blb2 bl3 blb3 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d1 q1 vdd_bits vss bit_slice
xbit2 bl4 blb4 bl5 blb5 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d2 q2 vdd_bits vss bit_slice
xbit3 bl6 blb6 bl7 blb7 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d3 q3 vdd_bits vss bit_slice
xbit4 bl8 blb8 bl9 blb9 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d4 q4 vdd_bits vss bit_slice
xbit5 bl10 blb10 bl11 blb11 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d5 q5 vdd_bits vss bit_slice
xbit6 bl12 blb12 bl13 blb13 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d6 q6 vdd_bits vss bit_slice
xbit7 bl14 blb14 bl15 blb15 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d7 q7 vdd_bits vss bit_slice
.include state_array.spice

.save i(vcontrol) i(vpredecode) i(venable) i(vrow_gates) i(vreplica) i(vunderdrive) i(varray) i(vbits)
.tran 0.2n 1980n

* CODE 011
.meas tran control_charge integ i(vcontrol) from=664.2n to=1304.2n
.meas tran predecode_charge integ i(vpredecode) from=664.2n to=1304.2n
.meas tran enable_charge integ i(venable) from=664.2n to=1304.2n
.meas tran row_gates_charge integ i(vrow_gates) from=664.2n to=1304.2n
.meas tran replica_charge integ i(vreplica) from=664.2n to=1304.2n
.meas tran underdrive_charge integ i(vunderdrive) from=664.2n to=1304.2n
.meas tran array_charge integ i(varray) from=664.2n to=1304.2n
.meas tran bits_charge integ i(vbits) from=664.2n to=1304.2n
.meas tran energy_control_pj param='-control_charge*vdd/32*1e12'
.meas tran energy_predecode_pj param='-predecode_charge*vdd/32*1e12'
.meas tran energy_enable_pj param='-enable_charge*vdd/32*1e12'
.meas tran energy_row_gates_pj param='-row_gates_charge*vdd/32*1e12'
.meas tran energy_replica_pj param='-replica_charge*vdd/32*1e12'
.meas tran energy_underdrive_pj param='-underdrive_charge*vdd/32*1e12'
.meas tran energy_rows_pj param='energy_predecode_pj + energy_enable_pj + energy_row_gates_pj + energy_replica_pj + energy_underdrive_pj'
.meas tran energy_array_pj param='-array_charge*vdd/32*1e12'
.meas tran energy_bits_pj param='-bits_charge*vdd/32*1e12'
.meas tran energy_pj param='energy_control_pj + energy_rows_pj + energy_array_pj + energy_bits_pj'

* CODE 000
.meas tran control_charge_000 integ i(vcontrol) from=1324.2n to=1964.2n
.meas tran predecode_charge_000 integ i(vpredecode) from=1324.2n to=1964.2n
.meas tran enable_charge_000 integ i(venable) from=1324.2n to=1964.2n
.meas tran row_gates_charge_000 integ i(vrow_gates) from=1324.2n to=1964.2n
.meas tran replica_charge_000 integ i(vreplica) from=1324.2n to=1964.2n
.meas tran underdrive_charge_000 integ i(vunderdrive) from=1324.2n to=1964.2n
.meas tran array_charge_000 integ i(varray) from=1324.2n to=1964.2n
.meas tran bits_charge_000 integ i(vbits) from=1324.2n to=1964.2n
.meas tran energy_underdrive_000_pj param='-underdrive_charge_000*vdd/32*1e12'
.meas tran energy_000_pj param='-(control_charge_000 + predecode_charge_000 + enable_charge_000 + row_gates_charge_000 + replica_charge_000 + underdrive_charge_000 + array_charge_000 + bits_charge_000)*vdd/32*1e12'
