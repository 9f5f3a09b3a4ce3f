Read static noise margin of one bitcell on an underdriven row

.param code0=1 code1=1 code2=0 force=0
* The forcing source not in use is left on 1 TOhm, so one deck traces both halves.
.param rq={1 + 1e12*force} rqb={1 + 1e12*(1 - force)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROLS
Vrd rd_in 0 pwl(0 0 1n 0 1.15n {vdd})
Rrd rd_in rd 2k
Vcode0 code0_in 0 {vdd*code0}
Rcode0 code0_in code0 2k
Vcode1 code1_in 0 {vdd*code1}
Rcode1 code1_in code1 2k
Vcode2 code2_in 0 {vdd*code2}
Rcode2 code2_in code2 2k
Vsel sel_in 0 pwl(0 {vdd} 1.3n {vdd} 1.45n 0)
Rsel sel_in in_n 2k

* WORDLINE RAIL
xunder rd code0 code1 code2 vwl vdd vss wl_underdrive
xdrv in_n wl vwl vdd vss wl_driver
Cwl wl vss 13f $ 64 um of metal1 along the row

* IDLE ROWS
* Each idle wordline carries its wire and the gate load of its 16 cells (16 fF, the charge of
* 16 bitcells' wordline taken from 0 to 1.4 V).
xidle1 vdd wl1 vwl vdd vss wl_driver
Cgate1 wl1 vss 16f
Cwl1 wl1 vss 13f $ 64 um of metal1 along the row
xidle2 vdd wl2 vwl vdd vss wl_driver
Cgate2 wl2 vss 16f
Cwl2 wl2 vss 13f $ 64 um of metal1 along the row
xidle3 vdd wl3 vwl vdd vss wl_driver
Cgate3 wl3 vss 16f
Cwl3 wl3 vss 13f $ 64 um of metal1 along the row
xidle4 vdd wl4 vwl vdd vss wl_driver
Cgate4 wl4 vss 16f
Cwl4 wl4 vss 13f $ 64 um of metal1 along the row
xidle5 vdd wl5 vwl vdd vss wl_driver
Cgate5 wl5 vss 16f
Cwl5 wl5 vss 13f $ 64 um of metal1 along the row
xidle6 vdd wl6 vwl vdd vss wl_driver
Cgate6 wl6 vss 16f
Cwl6 wl6 vss 13f $ 64 um of metal1 along the row
xidle7 vdd wl7 vwl vdd vss wl_driver
Cgate7 wl7 vss 16f
Cwl7 wl7 vss 13f $ 64 um of metal1 along the row
xidle8 vdd wl8 vwl vdd vss wl_driver
Cgate8 wl8 vss 16f
Cwl8 wl8 vss 13f $ 64 um of metal1 along the row
xidle9 vdd wl9 vwl vdd vss wl_driver
Cgate9 wl9 vss 16f
Cwl9 wl9 vss 13f $ 64 um of metal1 along the row
xidle10 vdd wl10 vwl vdd vss wl_driver
Cgate10 wl10 vss 16f
Cwl10 wl10 vss 13f $ 64 um of metal1 along the row
xidle11 vdd wl11 vwl vdd vss wl_driver
Cgate11 wl11 vss 16f
Cwl11 wl11 vss 13f $ 64 um of metal1 along the row
xidle12 vdd wl12 vwl vdd vss wl_driver
Cgate12 wl12 vss 16f
Cwl12 wl12 vss 13f $ 64 um of metal1 along the row
xidle13 vdd wl13 vwl vdd vss wl_driver
Cgate13 wl13 vss 16f
Cwl13 wl13 vss 13f $ 64 um of metal1 along the row
xidle14 vdd wl14 vwl vdd vss wl_driver
Cgate14 wl14 vss 16f
Cwl14 wl14 vss 13f $ 64 um of metal1 along the row
xidle15 vdd wl15 vwl vdd vss wl_driver
Cgate15 wl15 vss 16f
Cwl15 wl15 vss 13f $ 64 um of metal1 along the row

* SELECTED ROW
xcell bl0 blb0 wl vdd vss bitcell
xrow1 bl1 blb1 wl vdd vss bitcell
xrow2 bl2 blb2 wl vdd vss bitcell
xrow3 bl3 blb3 wl vdd vss bitcell
xrow4 bl4 blb4 wl vdd vss bitcell
xrow5 bl5 blb5 wl vdd vss bitcell
xrow6 bl6 blb6 wl vdd vss bitcell
xrow7 bl7 blb7 wl vdd vss bitcell
xrow8 bl8 blb8 wl vdd vss bitcell
xrow9 bl9 blb9 wl vdd vss bitcell
xrow10 bl10 blb10 wl vdd vss bitcell
xrow11 bl11 blb11 wl vdd vss bitcell
xrow12 bl12 blb12 wl vdd vss bitcell
xrow13 bl13 blb13 wl vdd vss bitcell
xrow14 bl14 blb14 wl vdd vss bitcell
xrow15 bl15 blb15 wl vdd vss bitcell

* COLUMNS
* The precharge stays on and holds every bitline pair at VDD, the worst case for read disturb.
Rpre pre_n vss 2k
xpre0 bl0 blb0 pre_n vdd precharge
Cbl0 bl0 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb0 blb0 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre1 bl1 blb1 pre_n vdd precharge
Cbl1 bl1 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb1 blb1 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre2 bl2 blb2 pre_n vdd precharge
Cbl2 bl2 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb2 blb2 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre3 bl3 blb3 pre_n vdd precharge
Cbl3 bl3 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb3 blb3 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre4 bl4 blb4 pre_n vdd precharge
Cbl4 bl4 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb4 blb4 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre5 bl5 blb5 pre_n vdd precharge
Cbl5 bl5 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb5 blb5 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre6 bl6 blb6 pre_n vdd precharge
Cbl6 bl6 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb6 blb6 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre7 bl7 blb7 pre_n vdd precharge
Cbl7 bl7 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb7 blb7 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre8 bl8 blb8 pre_n vdd precharge
Cbl8 bl8 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb8 blb8 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre9 bl9 blb9 pre_n vdd precharge
Cbl9 bl9 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb9 blb9 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre10 bl10 blb10 pre_n vdd precharge
Cbl10 bl10 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb10 blb10 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre11 bl11 blb11 pre_n vdd precharge
Cbl11 bl11 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb11 blb11 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre12 bl12 blb12 pre_n vdd precharge
Cbl12 bl12 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb12 blb12 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre13 bl13 blb13 pre_n vdd precharge
Cbl13 bl13 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb13 blb13 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre14 bl14 blb14 pre_n vdd precharge
Cbl14 bl14 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb14 blb14 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xpre15 bl15 blb15 pre_n vdd precharge
Cbl15 bl15 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb15 blb15 vss 12f $ 32 um of metal2 and 15 idle cells' drains

* BUTTERFLY FORCING
* The ramp takes 8 ns because the cell nodes lag a faster one. A 4 ns ramp reads 17 mV more SNM and a
* 12 ns ramp 8 mV less, so the figure is slightly optimistic. It ends 8 ns after the wordline settles,
* before the floating rail drifts far.
Vforce_q force_q 0 pwl(0 0 2.5n 0 10.5n {vdd})
Rforce_q force_q xcell.q {rq}
Vforce_qb force_qb 0 pwl(0 0 2.5n 0 10.5n {vdd})
Rforce_qb force_qb xcell.qb {rqb}

* STATE OF THE OTHER CELLS
.nodeset v(xrow1.q)=0 v(xrow1.qb)={vdd} v(xrow2.q)=0 v(xrow2.qb)={vdd} v(xrow3.q)=0 v(xrow3.qb)={vdd}
.nodeset v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)=0 v(xrow5.qb)={vdd} v(xrow6.q)=0 v(xrow6.qb)={vdd}
.nodeset v(xrow7.q)=0 v(xrow7.qb)={vdd} v(xrow8.q)=0 v(xrow8.qb)={vdd} v(xrow9.q)=0 v(xrow9.qb)={vdd}
.nodeset v(xrow10.q)=0 v(xrow10.qb)={vdd} v(xrow11.q)=0 v(xrow11.qb)={vdd} v(xrow12.q)=0 v(xrow12.qb)={vdd}
.nodeset v(xrow13.q)=0 v(xrow13.qb)={vdd} v(xrow14.q)=0 v(xrow14.qb)={vdd} v(xrow15.q)=0 v(xrow15.qb)={vdd}

.save v(wl) v(vdd) v(xcell.q) v(xcell.qb)

.control
set wr_singlescale
set wr_vecnames

* CODE 011
tran 10p 11n
meas tran wl_level find v(wl) at=2.5n
meas tran wl_end find v(wl) at=10.5n
meas tran supply find v(vdd) at=2.5n
let wl_ratio = wl_level / supply
echo wl_ratio = $&wl_ratio
wrdata read_011_q.txt v(xcell.q) v(xcell.qb)
alterparam force=1
reset
tran 10p 11n
wrdata read_011_qb.txt v(xcell.q) v(xcell.qb)

* CODE 000
alterparam code0=0
alterparam code1=0
alterparam force=0
reset
tran 10p 11n
meas tran wl_full find v(wl) at=2.5n
wrdata read_000_q.txt v(xcell.q) v(xcell.qb)
alterparam force=1
reset
tran 10p 11n
wrdata read_000_qb.txt v(xcell.q) v(xcell.qb)
.endc

.end
