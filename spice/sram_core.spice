.subckt sram_core vdd vss pre_n wl_en rd sae wr_en col_sel0 col_sel1 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 code0 code1 code2 q0 q1 q2 q3 q4 q5 q6 q7

* CONTROL
xcontrol pre_n sae done wr_en col_sel0 col_sel1 pre_n_left pre_n_right sae_left sae_right wr_en_b wsel0 sel0_n wsel1 sel1_n vdd vss control

* ROWS
xrows a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl done
+ vdd vdd vdd vdd vdd vss row_decoder

* ARRAY
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n_left pre_n_right vdd vss array

* REPLICA COLUMN
* Beside the decoder, with rblb toward the array's edge column.
xreplica rbl rblb rwl pre_n_left vdd vss replica_column

* BIT SLICES
* Bit i uses columns 2i and 2i+1; col_sel0 picks the even column.
xbit0 bl0 blb0 bl1 blb1 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d0 q0 vdd vss bit_slice
xbit1 bl2 blb2 bl3 blb3 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d1 q1 vdd vss bit_slice
xbit2 bl4 blb4 bl5 blb5 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d2 q2 vdd vss bit_slice
xbit3 bl6 blb6 bl7 blb7 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d3 q3 vdd vss bit_slice
xbit4 bl8 blb8 bl9 blb9 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d4 q4 vdd vss bit_slice
xbit5 bl10 blb10 bl11 blb11 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d5 q5 vdd vss bit_slice
xbit6 bl12 blb12 bl13 blb13 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d6 q6 vdd vss bit_slice
xbit7 bl14 blb14 bl15 blb15 wsel0 sel0_n wsel1 sel1_n pre_n_right wr_en_b sae_right d7 q7 vdd vss bit_slice
.ends sram_core
