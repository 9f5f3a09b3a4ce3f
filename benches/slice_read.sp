arolow-sram slice read: access time, split at sense enable and wordline level of bit 0

* Word 0 (row 0, column 0) is written 1 and read at E0 = 42.5 ns, then written 0 and read at 82.5 ns.
* A reset then comes 4.8 ns into a read of word 0 (107.3 ns) and 4.8 ns after E1, the wordline
* edge, of a write of word 2 (127.3 ns).
* The other 15 cells of column 0 store 1, so they leak into blb, the reference of the read of 0,
* which also times the access.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/slice.vvp"] delay=1.6n

aseq [vss_d vss_d vss_d vss_d vss_d vss_d vss_d q0_d]
+ [pre_n_d wl_en_d rd_d sae_d wr_en_d col_sel1_d col_sel0_d a4_d a3_d a2_d a1_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] sequencer

.include slice_harness.spice
.include slice_column0.spice
.include state_slice.spice

.save v(q0) v(dl0) v(dlb0) v(sae_left) v(wl0) v(wl1) v(pre_n_left) v(xrows.rd_hold) v(xrows.in_n0) v(rbl) v(rwl) v(done)
+ v(bl0) v(blb0)
.tran 0.05n 140n

* ACCESS AND SPLIT
* q idles high while sae is low, so the access is timed on the read of 0, from its E0 to q falling.
.meas tran access trig at=82.5n targ v(q0) val='vdd/2' td=82.5n fall=1
.meas tran access_ns param='access*1e9'
.meas tran dl_one find v(dl0) when v(sae_left)='vdd/2' rise=1
.meas tran dlb_one find v(dlb0) when v(sae_left)='vdd/2' rise=1
.meas tran dl_zero find v(dl0) when v(sae_left)='vdd/2' rise=2
.meas tran dlb_zero find v(dlb0) when v(sae_left)='vdd/2' rise=2
.meas tran split_mv param='min(dl_one-dlb_one, dlb_zero-dl_zero)*1e3'

* READ PULSE
* In the read of 0: the time the wordline is up, done to the latch tails, and the bitline left at
* the row's close.
.meas tran wl_on trig v(wl0) val='vdd/2' td=82.5n rise=1 targ v(wl0) val='vdd/2' td=82.5n fall=1
.meas tran wl_on_ns param='wl_on*1e9'
.meas tran t_sae trig v(done) val='vdd/2' td=82.5n rise=1 targ v(sae_left) val='vdd/2' td=82.5n rise=1
.meas tran t_sae_ns param='t_sae*1e9'
.meas tran bl_close find v(bl0) when v(wl0)='0.1*vdd' td=82.5n fall=1
.meas tran bl_swing_mv param='(vdd - bl_close)*1e3'

* COMMON MODE AT SAE
* Mean of the two reads, below VDD; sa_offset centres its inputs here.
.meas tran cm_drop_mv param='(vdd - (dl_one+dlb_one+dl_zero+dlb_zero)/4)*1e3'

* WORDLINE LEVEL
* Taken as the row driver starts to turn off at the end of the read pulse, since the wordline is
* down by sae. Further up the input edge, it couples through the driver and lifts the wordline
* by a few percent.
.meas tran wl_level find v(wl0) when v(xrows.in_n0)='0.1*vdd' td=42.5n rise=1
.meas tran wl_ratio param='wl_level/vdd'

* RESET IN MID-ACCESS
* The wordline level when precharge (or, in the read, the rail header) turns back on after a reset.
.meas tran wl_at_precharge_read find v(wl0) when v(pre_n_left)='vdd/2' td=107.3n fall=1
.meas tran wl_at_header_read find v(wl0) when v(xrows.rd_hold)='vdd/2' td=107.3n fall=1
.meas tran wl_at_precharge_write find v(wl1) when v(pre_n_left)='vdd/2' td=127.3n fall=1
* The write's wordline must be up when the reset's fall of wl_en reaches the pin, 1.7 ns after
* rst_n falls, or the case tests nothing.
.meas tran wl_at_reset_write find v(wl1) at=129n
.meas tran reset_write_wl_ratio param='wl_at_reset_write/vdd'
.meas tran reset_wl_ratio param='max(max(wl_at_precharge_read, wl_at_header_read), wl_at_precharge_write)/vdd'
