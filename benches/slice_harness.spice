* NETLISTS
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/array_loads.spice
.include ../spice/column.spice
.include ../spice/replica_column.spice

* The start states set q of every cell by .ic. With them the operating point spent 100 plain
* Newton iterations without converging before gmin stepping found it (slice deck at tt), so
* noopiter starts with gmin stepping.
.option klu noopiter

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* SEQUENCER BRIDGES
* The deck defines the d_cosim model sequencer and its instance aseq, with q0_d among its inputs.
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
adac [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d0_d]
+ [pre_n_s wl_en_s rd_s sae_s wr_en_s col_sel1_s col_sel0_s a4_s a3_s a2_s a1_s d0_s] to_analog
aadc [q0 vss] [q0_d vss_d] to_digital

* SOURCE IMPEDANCE
rpre_n pre_n_s pre_n 2k
rwl_en wl_en_s wl_en 2k
rrd rd_s rd 2k
rsae sae_s sae 2k
rwr_en wr_en_s wr_en 2k
rcol_sel0 col_sel0_s col_sel0 2k
rcol_sel1 col_sel1_s col_sel1 2k
ra1 a1_s a1 2k
ra2 a2_s a2 2k
ra3 a3_s a3 2k
ra4 a4_s a4 2k
rd0 d0_s d0 2k

* UNDERDRIVE CODE
* 011 by default; a row may set code to any of 0 to 7.
.param code=3
.param code_bit0='code - 2*floor(code/2)' code_bit1='floor(code/2) - 2*floor(code/4)' code_bit2='floor(code/4)'
vcode0 code0_s 0 {vdd*code_bit0}
vcode1 code1_s 0 {vdd*code_bit1}
vcode2 code2_s 0 {vdd*code_bit2}
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k

* MACRO AROUND BIT 0
* The control and row decoder are the macro's own, and the other 15 columns stay on the wordlines
* and the precharge as loads: column 1 whole, and columns 2 to 15 with their precharge and the cells
* of rows 0 and 1, the only rows that these decks raise. The deck places column 0 with bit 0's mux
* pair, write driver and sense amplifier on bl0/blb0, bl1/blb1 and the data lines dl0/dlb0.
xcontrol pre_n sae done wr_en col_sel0 col_sel1 pre_n_left pre_n_right sae_left sae_right wr_en_b
+ wsel0 sel0_n wsel1 sel1_n vdd vss control
xrows a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl rbl done vdd vdd vdd vdd vdd vss row_decoder
xreplica rbl rblb rwl pre_n_left vdd vss replica_column
xloads bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10
+ bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 pre_n_left pre_n_right vdd vss array_loads

* SENSE AMPLIFIER LOADS
* Seven more sense amplifiers on sae_left and sae_right, with their data lines held at VDD.
xsense1 vdd vdd sae_left q1 vdd vss sense_amp
xsense2 vdd vdd sae_left q2 vdd vss sense_amp
xsense3 vdd vdd sae_left q3 vdd vss sense_amp
xsense4 vdd vdd sae_right q4 vdd vss sense_amp
xsense5 vdd vdd sae_right q5 vdd vss sense_amp
xsense6 vdd vdd sae_right q6 vdd vss sense_amp
xsense7 vdd vdd sae_right q7 vdd vss sense_amp

* OUTPUT LOAD
cq0 q0 vss 5f
