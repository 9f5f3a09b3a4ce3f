.subckt row_decoder a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl done
+ vdd_predecode vdd_enable vdd_rows vdd_replica vdd vss

* ADDRESS INVERTERS
xain1 a1 a1_n vdd_predecode vss inverter
xain2 a2 a2_n vdd_predecode vss inverter
xain3 a3 a3_n vdd_predecode vss inverter
xain4 a4 a4_n vdd_predecode vss inverter

* WL_EN DELAY
* wl_en reaches the row gates ten delay cells and a buffer behind the pin, so the header is off
* and the legs are closed before any wordline rises, and a, col_sel, pre_n, rd and sae have that
* long to settle. The longest line path that the replica races is a3 or a4 to its pb line, which
* must be up when en_row raises the pg line; ten cells leave it a window of 0.180 ns at ff, 1.95 V
* and -20 C (late_address, sign-off run of commit c8b6e99).
xend1 wl_en en_d1 vdd_enable vss delay_cell
xend2 en_d1 en_d2 vdd_enable vss delay_cell
xend3 en_d2 en_d3 vdd_enable vss delay_cell
xend4 en_d3 en_d4 vdd_enable vss delay_cell
xend5 en_d4 en_d5 vdd_enable vss delay_cell
xend6 en_d5 en_d6 vdd_enable vss delay_cell
xend7 en_d6 en_d7 vdd_enable vss delay_cell
xend8 en_d7 en_d8 vdd_enable vss delay_cell
xend9 en_d8 en_d9 vdd_enable vss delay_cell
xend10 en_d9 en_d10 vdd_enable vss delay_cell
xenb en_d10 en_row vdd_enable vss buffer

* PREDECODER A1 A2, GATED BY WL_EN
xpan0 a1_n a2_n pa_n0 vdd_predecode vss nand2
xpa0 pa_n0 pa0 vdd_predecode vss inverter
xpgn0 pa0 en_row pg_n0 vdd_enable vss nand2
xpg0 pg_n0 pg0 vdd_enable vss inverter
cpg0 pg0 vss 8f $ predecode line, 40 um
xpan1 a1 a2_n pa_n1 vdd_predecode vss nand2
xpa1 pa_n1 pa1 vdd_predecode vss inverter
xpgn1 pa1 en_row pg_n1 vdd_enable vss nand2
xpg1 pg_n1 pg1 vdd_enable vss inverter
cpg1 pg1 vss 8f $ predecode line, 40 um
xpan2 a1_n a2 pa_n2 vdd_predecode vss nand2
xpa2 pa_n2 pa2 vdd_predecode vss inverter
xpgn2 pa2 en_row pg_n2 vdd_enable vss nand2
xpg2 pg_n2 pg2 vdd_enable vss inverter
cpg2 pg2 vss 8f $ predecode line, 40 um
xpan3 a1 a2 pa_n3 vdd_predecode vss nand2
xpa3 pa_n3 pa3 vdd_predecode vss inverter
xpgn3 pa3 en_row pg_n3 vdd_enable vss nand2
xpg3 pg_n3 pg3 vdd_enable vss inverter
cpg3 pg3 vss 8f $ predecode line, 40 um

* PREDECODER A3 A4, CLOSED BY TRIP
* trip pulls every pb line low once the replica bitline has fallen to the detector's threshold,
* which closes the selected row two gates later. The lines stay low until precharge restores rbl,
* and the selected one then rises with a3 and a4 alone, not with en_row, so it must be up before
* en_row raises the pg line. Gating it by en_row as well put a nor2's rise in every read and cost
* read energy (Design failures).
xpbn0 a3_n a4_n pb_n0 vdd_predecode vss nand2
xpb0 pb_n0 trip pb0 vdd_predecode vss nor2
cpb0 pb0 vss 8f $ predecode line, 40 um
xpbn1 a3 a4_n pb_n1 vdd_predecode vss nand2
xpb1 pb_n1 trip pb1 vdd_predecode vss nor2
cpb1 pb1 vss 8f $ predecode line, 40 um
xpbn2 a3_n a4 pb_n2 vdd_predecode vss nand2
xpb2 pb_n2 trip pb2 vdd_predecode vss nor2
cpb2 pb2 vss 8f $ predecode line, 40 um
xpbn3 a3 a4 pb_n3 vdd_predecode vss nand2
xpb3 pb_n3 trip pb3 vdd_predecode vss nor2
cpb3 pb3 vss 8f $ predecode line, 40 um

* ROW GATES AND DRIVERS
xrow0 pg0 pb0 in_n0 vdd_rows vss row_gate
xdrv0 in_n0 wl0 vwl vdd_rows vss wl_driver
xrow1 pg1 pb0 in_n1 vdd_rows vss row_gate
xdrv1 in_n1 wl1 vwl vdd_rows vss wl_driver
xrow2 pg2 pb0 in_n2 vdd_rows vss row_gate
xdrv2 in_n2 wl2 vwl vdd_rows vss wl_driver
xrow3 pg3 pb0 in_n3 vdd_rows vss row_gate
xdrv3 in_n3 wl3 vwl vdd_rows vss wl_driver
xrow4 pg0 pb1 in_n4 vdd_rows vss row_gate
xdrv4 in_n4 wl4 vwl vdd_rows vss wl_driver
xrow5 pg1 pb1 in_n5 vdd_rows vss row_gate
xdrv5 in_n5 wl5 vwl vdd_rows vss wl_driver
xrow6 pg2 pb1 in_n6 vdd_rows vss row_gate
xdrv6 in_n6 wl6 vwl vdd_rows vss wl_driver
xrow7 pg3 pb1 in_n7 vdd_rows vss row_gate
xdrv7 in_n7 wl7 vwl vdd_rows vss wl_driver
xrow8 pg0 pb2 in_n8 vdd_rows vss row_gate
xdrv8 in_n8 wl8 vwl vdd_rows vss wl_driver
xrow9 pg1 pb2 in_n9 vdd_rows vss row_gate
xdrv9 in_n9 wl9 vwl vdd_rows vss wl_driver
xrow10 pg2 pb2 in_n10 vdd_rows vss row_gate
xdrv10 in_n10 wl10 vwl vdd_rows vss wl_driver
xrow11 pg3 pb2 in_n11 vdd_rows vss row_gate
xdrv11 in_n11 wl11 vwl vdd_rows vss wl_driver
xrow12 pg0 pb3 in_n12 vdd_rows vss row_gate
xdrv12 in_n12 wl12 vwl vdd_rows vss wl_driver
xrow13 pg1 pb3 in_n13 vdd_rows vss row_gate
xdrv13 in_n13 wl13 vwl vdd_rows vss wl_driver
xrow14 pg2 pb3 in_n14 vdd_rows vss row_gate
xdrv14 in_n14 wl14 vwl vdd_rows vss wl_driver
xrow15 pg3 pb3 in_n15 vdd_rows vss row_gate
xdrv15 in_n15 wl15 vwl vdd_rows vss wl_driver

* REPLICA WORDLINE
* rwl's path copies a real row's: a gated predecode stage, a pb line that trip pulls low, a row
* gate and a driver on vwl. It opens only while rd_hold is high, so writes never raise it. It sits
* beside the replica column and carries only its active cells and the done gate, so a small
* inverter on vwl drives it, with the same load per micron of pull-up as a wordline driver.
xrep_pgn rd_hold en_row rep_pg_n vdd_replica vss nand2
xrep_pg rep_pg_n rep_pg vdd_replica vss inverter
xrep_pb vss trip rep_pb vdd_replica vss nor2
xrep_row rep_pg rep_pb rep_in_n vdd_replica vss nand2
xrep_drv rep_in_n rwl vwl vss inverter
crwl rwl vss 2f $ across the replica column, 10 um

* DETECTOR
* trip rises when rbl has fallen to the detector's threshold and closes the rows. done follows once
* rwl is down as well, so the sense amplifiers fire only after the row has closed and the data
* lines have caught up with the bitlines. Both fall when precharge restores rbl at E3.
xdet rbl trip vdd_replica vss detector
ctrip trip vss 6f $ along the predecoder, 30 um
xdone rbl rwl done vdd_replica vss done_gate
cdone done vss 10f $ across to control, 50 um

* RD HOLD
* rd_hold follows rd up at once but falls only four delay cells after the delayed wl_en, once the
* wordline is down, so the header never turns on under a raised wordline. rd reaches it through an
* inverter and the strong input of a row gate cell, because its path to the header's gate bounds
* the read window.
xhd1 en_d10 hold_d1 vdd_enable vss delay_cell
xhd2 hold_d1 hold_d2 vdd_enable vss delay_cell
xhd3 hold_d2 hold_d3 vdd_enable vss delay_cell
xhd4 hold_d3 hold_d4 vdd_enable vss delay_cell
xrdn rd rd_n vdd_enable vss inverter
xhold rd_hold hold_d4 hold_n vdd_enable vss nand2
xrdh hold_n rd_n rd_hold vdd_enable vss row_gate

* UNDERDRIVE
xud rd_hold code0 code1 code2 vwl vdd vss wl_underdrive
cvwl vwl vss 8f $ vwl rail along the drivers, 40 um
.ends row_decoder
