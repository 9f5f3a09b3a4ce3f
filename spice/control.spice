.subckt control pre_n sae done wr_en col_sel0 col_sel1 pre_n_left pre_n_right sae_left sae_right wr_en_b
+ wsel0 sel0_n wsel1 sel1_n vdd vss

* CONTROL BUFFERS
* Precharge drives each half of the macro from its own buffer. wl_en and rd go straight to the
* decoder beside control, where each meets a single gate, and sae straight to the sense gate below:
* a buffer on each of the three switched about 9 fF of its own every read.
xbuf_pre_left pre_n pre_n_left vdd vss buffer
xbuf_pre_right pre_n pre_n_right vdd vss buffer
xbuf_wr_en wr_en wr_en_b vdd vss buffer

* COLUMN SELECTS
* The read legs follow col_sel through one inverter. The write legs open only in a write: each write
* select is col_sel and wr_en, so a read that changes column leaves the write legs' 16 gates and
* their line still. A buffered col_sel on both legs switched about 35 fF more a read.
xinv_sel0 col_sel0 sel0_n vdd vss inverter
xinv_sel1 col_sel1 sel1_n vdd vss inverter
xwsel0_n col_sel0 wr_en_b wsel0_n vdd vss nand2
xwsel0 wsel0_n wsel0 vdd vss inverter
xwsel1_n col_sel1 wr_en_b wsel1_n vdd vss nand2
xwsel1 wsel1_n wsel1 vdd vss inverter

* SENSE GATES
* sae opens the window at E0, and done fires the latch tails once the replica has tripped and the
* row has closed. Each half has its own driver.
xfire sae done fire_n vdd vss nand2
xdrv_left fire_n sae_left vdd vss inverter
xdrv_right fire_n sae_right vdd vss inverter

* CONTROL WIRE
* Each line crosses the macro, about 80 um of metal2.
cpre_n_left pre_n_left vss 8f
cpre_n_right pre_n_right vss 8f
csae_left sae_left vss 8f
csae_right sae_right vss 8f
cwr_en_b wr_en_b vss 16f
cwsel0 wsel0 vss 16f
csel0_n sel0_n vss 16f
cwsel1 wsel1 vss 16f
csel1_n sel1_n vss 16f
.ends control
