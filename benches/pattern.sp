arolow-sram pattern: checkerboard and its inverse over all 32 words

* clk4, the sequencer and the checker run inside Icarus.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern.vvp"] delay=1.6n
.include macro_harness.spice
.include ../spice/sram_core.spice

aseq [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer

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

.save i(vdd)
.tran 0.2n 2600n

* The 128 accesses run from 22.5 ns to 2582.5 ns.
.meas tran pattern_charge integ i(vdd) from=22.5n to=2582.5n
.meas tran access_energy_pj param='-pattern_charge*vdd/128*1e12'
