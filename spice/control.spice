.subckt control pre_n wl_en rd sae done wr_en col_sel0 col_sel1 pre_n_left pre_n_right wl_en_b rd_b sae_left sae_right wr_en_b sel0 sel0_n sel1 sel1_n vdd vss

* CONTROL BUFFERS
* Precharge drives each half of the macro from its own buffer.
xbuf_pre_left pre_n pre_n_left vdd vss buffer
xbuf_pre_right pre_n pre_n_right vdd vss buffer
xbuf_wl_en wl_en wl_en_b vdd vss buffer
xbuf_rd rd rd_b vdd vss buffer
xbuf_sae sae sae_b vdd vss buffer
xbuf_wr_en wr_en wr_en_b vdd vss buffer
xbuf_sel0 col_sel0 sel0 vdd vss buffer
xbuf_sel1 col_sel1 sel1 vdd vss buffer
xinv_sel0 sel0 sel0_n vdd vss inverter
xinv_sel1 sel1 sel1_n vdd vss inverter

* SENSE GATES
* sae opens the window at E0, and done fires the latch tails once the replica has tripped and the
* row has closed. Each half has its own driver.
xfire sae_b done fire_n vdd vss nand2
xdrv_left fire_n sae_left vdd vss inverter
xdrv_right fire_n sae_right vdd vss inverter

* CONTROL WIRE
* Each line crosses the macro, about 80 um of metal2.
cpre_n_left pre_n_left vss 8f
cpre_n_right pre_n_right vss 8f
csae_left sae_left vss 8f
csae_right sae_right vss 8f
cwr_en_b wr_en_b vss 16f
csel0 sel0 vss 16f
csel0_n sel0_n vss 16f
csel1 sel1 vss 16f
csel1_n sel1_n vss 16f
.ends control
