* NETLISTS
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/array.spice
.include ../spice/column.spice
.include ../spice/replica_column.spice
.include ../spice/bit_slice.spice

* SOLVER
* The default reltol of 1e-3 made a whole-macro pattern run take about 29 minutes with eight runs
* sharing the machine. 3e-3 cut the time by a fifth and moved the access energy of an 80 ns run by 0.5%.
* KLU then ran the pattern deck at tt in 900 s of CPU against 1320 s, with the same errors and an
* access energy within 0.01%. It breaks .noise, so only transient decks include this file.
* The start states set q of every cell by .ic. With them the operating point spent 100 plain
* Newton iterations without converging before gmin stepping found it (slice deck at tt), so
* noopiter starts with gmin stepping.
.option reltol=3e-3 vntol=1e-5 abstol=1e-10
.option klu noopiter

* GROUND
vss vss 0 0

* SEQUENCER BRIDGES
* The deck defines the d_cosim model sequencer and its instance aseq. The 1.6 ns delay there and
* the 0.2 ns ramp here put the 50% point of every line 1.7 ns after its clk4 edge, no earlier than
* the routed sequencer's slowest output at the slow Liberty corner.
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

adac [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [pre_n_s wl_en_s rd_s sae_s wr_en_s col_sel1_s col_sel0_s a4_s a3_s a2_s a1_s d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] to_analog
aadc [q7 q6 q5 q4 q3 q2 q1 q0] [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_digital

* SOURCE IMPEDANCE
* About the output resistance of a small register in the kit.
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
rd1 d1_s d1 2k
rd2 d2_s d2 2k
rd3 d3_s d3 2k
rd4 d4_s d4 2k
rd5 d5_s d5 2k
rd6 d6_s d6 2k
rd7 d7_s d7 2k

* OUTPUT LOAD
* A register's D pin and 20 um of wire.
cq0 q0 vss 5f
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f
