arolow-sram code sweep: one read of 1 and one of 0 in bit 0 at the underdrive code a row sets

* Word 0 (row 0, column 0) is written 1 and read at E0 = 42.5 ns, then written 0 and read at 82.5 ns.
* The run stops at 100 ns, before the sequencer's reset cases, which slice_read covers.
* The other 15 cells of column 0 store 1, so they leak into blb, the reference of the read of 0,
* which also times the access.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slice.vvp"] delay=1.6n

aseq [vss_d vss_d vss_d vss_d vss_d vss_d vss_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer

.include slice_harness.spice
.include slice_column0.spice
.include state_slice.spice

.save v(q0) v(dl0) v(dlb0) v(sae_left) v(wl0) v(xrows.in_n0)
.tran 0.05n 100n

* ACCESS AND SPLIT
* q idles high while sae is low, so the access is timed on the read of 0, from its E0 to q falling.
.meas tran access trig at=82.5n targ v(q0) val='vdd/2' td=82.5n fall=1
.meas tran access_ns param='access*1e9'
.meas tran dl_one find v(dl0) when v(sae_left)='vdd/2' rise=1
.meas tran dlb_one find v(dlb0) when v(sae_left)='vdd/2' rise=1
.meas tran dl_zero find v(dl0) when v(sae_left)='vdd/2' rise=2
.meas tran dlb_zero find v(dlb0) when v(sae_left)='vdd/2' rise=2
.meas tran split_mv param='min(dl_one-dlb_one, dlb_zero-dl_zero)*1e3'
.meas tran cm_drop_mv param='(vdd - (dl_one+dlb_one+dl_zero+dlb_zero)/4)*1e3'

* WORDLINE LEVEL
* As in slice_read, taken as the row driver starts to turn off.
.meas tran wl_level find v(wl0) when v(xrows.in_n0)='0.1*vdd' td=42.5n rise=1
.meas tran wl_ratio param='wl_level/vdd'
