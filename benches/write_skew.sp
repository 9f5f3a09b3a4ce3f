arolow-sram write skew and late reads: late lines at the pins of the slice of bit 0

* Word 0 is written 00, words 3 and 2 FF, then word 1 (row 0, column 1) FF with col_sel0, a and d
* 2 ns late (E0 = 82.5 ns). Word 0 is read after a read of word 3 (E0 = 122.5 ns), which times the
* read window, then again after each further read of word 3 with a (162.5 ns), col_sel (202.5 ns),
* pre_n (242.5 ns), rd (282.5 ns) and sae (322.5 ns) late by that window. The late copies are made in Icarus.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/skew.vvp"] delay=1.6n

* SEQUENCER BRIDGES
* wl_en, a1 and rd at the pins, the decoder's en_row, the predecode line pa0 and the header's gate
* go back to Icarus at 50% of VDD through one bridge. The read window is en_row's lead less the
* longer of the paths from a1 to pa0 and from rd to the header's gate.
.model at_half adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aseq [hdr_off_d rd_pin_d pa0_d a1_pin_d en_row_d wl_en_pin_d vss_d vss_d vss_d vss_d vss_d vss_d vss_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer
aedge [xrows.xud.hdr_off rd xrows.pa0 a1 xrows.en_row wl_en] [hdr_off_d rd_pin_d pa0_d a1_pin_d en_row_d wl_en_pin_d] at_half

.include slice_harness.spice
.include slice_column0.spice
.include state_slice_checkerboard.spice

.save v(wl_en) v(a1) v(rd) v(xrows.pa0) v(xrows.xud.hdr_off) v(xrows.en_row) v(sae_left) v(dl0) v(dlb0) v(blb0)
.tran 0.05n 341n

* WRITE SKEW
* Word 0 stores 0, so a write of 1 into it would pull blb0. Its lowest level over the late write
* shows how near the old column came to being written. The window closes before precharge
* returns at E3, where the equaliser pulls blb0 toward the discharged bl0 for a moment.
.meas tran blb0_min min v(blb0) from=82.5n to=99n
.meas tran blb0_ratio param='blb0_min/vdd'

* READ WINDOW
.meas tran enable_lead trig v(wl_en) val='vdd/2' td=122.5n rise=1 targ v(xrows.en_row) val='vdd/2' td=122.5n rise=1
.meas tran address_path trig v(a1) val='vdd/2' td=122.5n fall=1 targ v(xrows.pa0) val='vdd/2' td=122.5n rise=1
.meas tran rd_path trig v(rd) val='vdd/2' td=122.5n rise=1 targ v(xrows.xud.hdr_off) val='vdd/2' td=122.5n rise=1
.meas tran read_window param='enable_lead-max(address_path,rd_path)'
.meas tran read_window_ns param='read_window*1e9'

* SPLITS
* Word 0 stores 0, so each split is dlb less dl at the rise of sae_left.
.meas tran dl_on find v(dl0) when v(sae_left)='vdd/2' td=122.5n rise=1
.meas tran dlb_on find v(dlb0) when v(sae_left)='vdd/2' td=122.5n rise=1
.meas tran dl_a find v(dl0) when v(sae_left)='vdd/2' td=162.5n rise=1
.meas tran dlb_a find v(dlb0) when v(sae_left)='vdd/2' td=162.5n rise=1
.meas tran dl_col_sel find v(dl0) when v(sae_left)='vdd/2' td=202.5n rise=1
.meas tran dlb_col_sel find v(dlb0) when v(sae_left)='vdd/2' td=202.5n rise=1
.meas tran dl_pre_n find v(dl0) when v(sae_left)='vdd/2' td=242.5n rise=1
.meas tran dlb_pre_n find v(dlb0) when v(sae_left)='vdd/2' td=242.5n rise=1
.meas tran dl_rd find v(dl0) when v(sae_left)='vdd/2' td=282.5n rise=1
.meas tran dlb_rd find v(dlb0) when v(sae_left)='vdd/2' td=282.5n rise=1
.meas tran dl_sae find v(dl0) when v(sae_left)='vdd/2' td=322.5n rise=1
.meas tran dlb_sae find v(dlb0) when v(sae_left)='vdd/2' td=322.5n rise=1
.meas tran split_mv param='(dlb_on-dl_on)*1e3'
.meas tran split_ratio_a param='(dlb_a-dl_a)/(dlb_on-dl_on)'
.meas tran split_ratio_col_sel param='(dlb_col_sel-dl_col_sel)/(dlb_on-dl_on)'
.meas tran split_ratio_pre_n param='(dlb_pre_n-dl_pre_n)/(dlb_on-dl_on)'
.meas tran split_ratio_rd param='(dlb_rd-dl_rd)/(dlb_on-dl_on)'
.meas tran split_ratio_sae param='(dlb_sae-dl_sae)/(dlb_on-dl_on)'
* An on-time read that split the wrong way leaves no reference, and the smallest ratio then reads 0.
.meas tran split_ratio_min param='dlb_on-dl_on > 0 ? min(min(min(split_ratio_a, split_ratio_col_sel), min(split_ratio_pre_n, split_ratio_rd)), split_ratio_sae) : 0'
* A late rd can leave the header on as the row rises, and the split then grows with the lost underdrive.
.meas tran split_ratio_max param='dlb_on-dl_on > 0 ? max(max(max(split_ratio_a, split_ratio_col_sel), max(split_ratio_pre_n, split_ratio_rd)), split_ratio_sae) : 10'
