.subckt bit_slice bl0 blb0 bl1 blb1 wsel0 sel0_n wsel1 sel1_n pre_n wr_en sae d q vdd vss

* MUX LEGS
xleg0 bl0 blb0 dl dlb wsel0 sel0_n vdd vss col_mux
xleg1 bl1 blb1 dl dlb wsel1 sel1_n vdd vss col_mux

* DATA LINES
xprecharge dl dlb pre_n vdd dl_precharge
xwrite dl dlb d wr_en vdd vss write_driver
xsense dl dlb sae q vdd vss sense_amp

* DATA-LINE WIRE
* across two columns and down to the sense amplifier, 25 um of metal1
cdl dl vss 5f
cdlb dlb vss 5f
.ends bit_slice
