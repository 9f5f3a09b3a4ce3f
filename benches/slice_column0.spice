* DRAWN SLICE
* Column 0 with its precharge, mux leg, write driver and sense amplifier, extracted in sign-off runs.
* Column 1's mux leg sits one pitch over on the data lines; the stub to it is 5.8 um of metal1.
.include ../spice/column_slice.spice
xslice bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n_left wsel0 sel0_n dl0 dlb0
+ wr_en_b d0 sae_left q0 vdd vss column_slice
xleg1 bl1 blb1 dl0 dlb0 wsel1 sel1_n vdd vss col_mux
cstub dl0 vss 0.8f
cstubb dlb0 vss 0.8f
