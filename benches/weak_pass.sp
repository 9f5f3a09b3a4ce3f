arolow-sram weak pass gate: split at sense enable of bit 0 with a slow bl pass gate in word 0

* Word 0 (row 0, column 0) is written 1 and read at E0 = 42.5 ns, then written 0 and read at 82.5 ns,
* as in slice_read, on the schematic column with its estimated wire loads. The drawn slice cannot
* carry the shift, because its extracted devices lose their names.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slice.vvp"] delay=1.6n

aseq [vss_d vss_d vss_d vss_d vss_d vss_d vss_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer

.include slice_harness.spice
.include ../spice/bit_slice.spice

* SCHEMATIC COLUMN 0
xslice bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n_left vdd vss column
xbit bl0 blb0 bl1 blb1 wsel0 sel0_n wsel1 sel1_n pre_n_left wr_en_b sae_left d0 q0 vdd vss bit_slice
.include state_slice.spice

* WEAK PASS GATE
* pass_delvto is added to the delvto of xcell0's bl pass gate in column 0, the side that discharges
* in the read of 0 (0.106 V is 3 sigma). The control section reads it back from this source.
.param pass_delvto=0
vpass_delvto pass_delvto 0 {pass_delvto}

.save v(xbit.dl) v(xbit.dlb) v(sae_left)
.tran 0.05n 100n

* SPLIT
.meas tran dl_one find v(xbit.dl) when v(sae_left)='vdd/2' rise=1
.meas tran dlb_one find v(xbit.dlb) when v(sae_left)='vdd/2' rise=1
.meas tran dl_zero find v(xbit.dl) when v(sae_left)='vdd/2' rise=2
.meas tran dlb_zero find v(xbit.dlb) when v(sae_left)='vdd/2' rise=2
.meas tran split_mv param='min(dl_one-dlb_one, dlb_zero-dl_zero)*1e3'

.control
let shift = @vpass_delvto[dc]
let nominal = @m.xslice.xcell0.xmpgl.msky130_fd_pr__nfet_01v8[delvto]
let weak = nominal + shift
alter @m.xslice.xcell0.xmpgl.msky130_fd_pr__nfet_01v8[delvto] = weak
run
rusage time
* A batch run would repeat the .tran after the control section.
quit
.endc
