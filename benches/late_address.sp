arolow-sram late address: reads that move a3 and a4, with those lines late at the pins, whole macro

* Word 0 is written 00, words 30 and 2 FF. Words 30 and 0 are read on time, and the read of word 0
* (E0 = 102.5 ns), from row 15 to row 0, times the read window. After word 2 is written again, words
* 30, 0, 30, 2 and 0 are read (E0 = 142.5 to 222.5 ns) with a3 and a4 late at the pins by that
* window and every other line on time. The late copies are made in Icarus.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rows.vvp"] delay=1.6n
.include macro_harness.spice
.include ../spice/sram_core.spice

* SEQUENCER BRIDGES
* wl_en, a1, a3 and rd at the pins, the decoder's en_row, the predecode lines pa0, pb0 and pg0 and
* the header's gate go back to Icarus at 50% of VDD through one bridge. The read window is en_row's
* lead less the longest of three paths: from a1 to pa0, from a3 to pb0 less the rise of pg0 after
* en_row, and from rd to the header's gate.
.model at_half adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aseq [pg0_d pb0_d a3_pin_d hdr_off_d rd_pin_d pa0_d a1_pin_d en_row_d wl_en_pin_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer
aedge [xdut.xrows.pg0 xdut.xrows.pb0 a3 xdut.xrows.xud.hdr_off rd xdut.xrows.pa0 a1 xdut.xrows.en_row wl_en]
+ [pg0_d pb0_d a3_pin_d hdr_off_d rd_pin_d pa0_d a1_pin_d en_row_d wl_en_pin_d] at_half

* SUPPLY
vdd vdd 0 {vdd}

* CODE 011
rcode0 code0 vdd 1k
rcode1 code1 vdd 1k
rcode2 code2 vss 1k

* MACRO
xdut vdd vss pre_n wl_en rd sae wr_en col_sel0 col_sel1 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 code0 code1 code2
+ q0 q1 q2 q3 q4 q5 q6 q7 sram_core
.include state_macro.spice

.save v(xdut.wl0) v(xdut.wl15)
.tran 0.05n 245n

* WORDLINE PEAKS
* The selected row's highest level in each late read over that in its on-time read: word 30 on row
* 15 (on time at 82.5 ns, late at 142.5 and 182.5 ns) and word 0 on row 0 (102.5 and 162.5 ns).
.meas tran wl15_on max v(xdut.wl15) from=82.5n to=102.5n
.meas tran wl15_late1 max v(xdut.wl15) from=142.5n to=162.5n
.meas tran wl15_late2 max v(xdut.wl15) from=182.5n to=202.5n
.meas tran wl0_on max v(xdut.wl0) from=102.5n to=122.5n
.meas tran wl0_late max v(xdut.wl0) from=162.5n to=182.5n
.meas tran wl_peak_ratio_min param='min(min(wl15_late1, wl15_late2)/wl15_on, wl0_late/wl0_on)'
