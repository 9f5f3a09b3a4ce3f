.subckt control pre_n wl_en rd sae wr_en col_sel0 col_sel1 pre_n_left pre_n_right wl_en_b rd_b sae_left sae_right wr_en_b sel0 sel0_n sel1 sel1_n vdd vss

* CONTROL BUFFERS
* Precharge and sense enable each drive half the macro from their own buffer.
xbuf_pre_left pre_n pre_n_left vdd vss buffer
xbuf_pre_right pre_n pre_n_right vdd vss buffer
xbuf_wl_en wl_en wl_en_b vdd vss buffer
xbuf_rd rd rd_b vdd vss buffer
xbuf_sae_left sae sae_left vdd vss buffer
xbuf_sae_right sae sae_right vdd vss buffer
xbuf_wr_en wr_en wr_en_b vdd vss buffer
xbuf_sel0 col_sel0 sel0 vdd vss buffer
xbuf_sel1 col_sel1 sel1 vdd vss buffer
xinv_sel0 sel0 sel0_n vdd vss inverter
xinv_sel1 sel1 sel1_n vdd vss inverter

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
