Write margin of one bitcell by bitline sweep under a full-swing wordline

.param side=0 ramp=80n

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROLS
* With rd low the underdrive header keeps vwl on VDD, whatever the code.
Rrd rd vss 2k
Rcode0 code0 vdd 2k
Rcode1 code1 vdd 2k
Rcode2 code2 vss 2k
Vsel sel_in 0 pwl(0 {vdd} 0.5n {vdd} 0.65n 0)
Rsel sel_in in_n 2k

* WORDLINE
xunder rd code0 code1 code2 vwl vdd vss wl_underdrive
xdrv in_n wl vwl vdd vss wl_driver
Cwl wl vss 13f $ 64 um of metal1 along the row

* BITLINE SWEEP
* The side that holds 1 falls from VDD to 0 over one ramp, the other stays at VDD. Halving the rate
* of the 80 ns ramp raises the margin by under 10 mV, so the figure is close to static and errs low.
* Steps are held to 50 ps, 0.9 mV of bitline at 1.4 V. Against 20 ps steps the margin moved by
* under 0.5 mV at 1.4 V and fell by 6 mV at ff, -20 C and 1.95 V (four mismatch samples).
Vbl bl_in 0 pwl(0 {vdd} 2n {vdd} {2n + ramp} {vdd*side})
Rbl bl_in bl0 2k
Vblb blb_in 0 pwl(0 {vdd} 2n {vdd} {2n + ramp} {vdd*(1 - side)})
Rblb blb_in blb0 2k
Cbl0 bl0 vss 6f $ 32 um of metal2
Cblb0 blb0 vss 6f $ 32 um of metal2

* COLUMN
xcell bl0 blb0 wl vdd vss bitcell
xcol1 bl0 blb0 vss vdd vss bitcell
xcol2 bl0 blb0 vss vdd vss bitcell
xcol3 bl0 blb0 vss vdd vss bitcell
xcol4 bl0 blb0 vss vdd vss bitcell
xcol5 bl0 blb0 vss vdd vss bitcell
xcol6 bl0 blb0 vss vdd vss bitcell
xcol7 bl0 blb0 vss vdd vss bitcell
xcol8 bl0 blb0 vss vdd vss bitcell
xcol9 bl0 blb0 vss vdd vss bitcell
xcol10 bl0 blb0 vss vdd vss bitcell
xcol11 bl0 blb0 vss vdd vss bitcell
xcol12 bl0 blb0 vss vdd vss bitcell
xcol13 bl0 blb0 vss vdd vss bitcell
xcol14 bl0 blb0 vss vdd vss bitcell
xcol15 bl0 blb0 vss vdd vss bitcell

* ROW
Rpre pre_n vss 2k
xrow1 bl1 blb1 wl vdd vss bitcell
xpre1 bl1 blb1 pre_n vdd precharge
Cbl1 bl1 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb1 blb1 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow2 bl2 blb2 wl vdd vss bitcell
xpre2 bl2 blb2 pre_n vdd precharge
Cbl2 bl2 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb2 blb2 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow3 bl3 blb3 wl vdd vss bitcell
xpre3 bl3 blb3 pre_n vdd precharge
Cbl3 bl3 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb3 blb3 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow4 bl4 blb4 wl vdd vss bitcell
xpre4 bl4 blb4 pre_n vdd precharge
Cbl4 bl4 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb4 blb4 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow5 bl5 blb5 wl vdd vss bitcell
xpre5 bl5 blb5 pre_n vdd precharge
Cbl5 bl5 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb5 blb5 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow6 bl6 blb6 wl vdd vss bitcell
xpre6 bl6 blb6 pre_n vdd precharge
Cbl6 bl6 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb6 blb6 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow7 bl7 blb7 wl vdd vss bitcell
xpre7 bl7 blb7 pre_n vdd precharge
Cbl7 bl7 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb7 blb7 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow8 bl8 blb8 wl vdd vss bitcell
xpre8 bl8 blb8 pre_n vdd precharge
Cbl8 bl8 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb8 blb8 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow9 bl9 blb9 wl vdd vss bitcell
xpre9 bl9 blb9 pre_n vdd precharge
Cbl9 bl9 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb9 blb9 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow10 bl10 blb10 wl vdd vss bitcell
xpre10 bl10 blb10 pre_n vdd precharge
Cbl10 bl10 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb10 blb10 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow11 bl11 blb11 wl vdd vss bitcell
xpre11 bl11 blb11 pre_n vdd precharge
Cbl11 bl11 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb11 blb11 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow12 bl12 blb12 wl vdd vss bitcell
xpre12 bl12 blb12 pre_n vdd precharge
Cbl12 bl12 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb12 blb12 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow13 bl13 blb13 wl vdd vss bitcell
xpre13 bl13 blb13 pre_n vdd precharge
Cbl13 bl13 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb13 blb13 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow14 bl14 blb14 wl vdd vss bitcell
xpre14 bl14 blb14 pre_n vdd precharge
Cbl14 bl14 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb14 blb14 vss 12f $ 32 um of metal2 and 15 idle cells' drains
xrow15 bl15 blb15 wl vdd vss bitcell
xpre15 bl15 blb15 pre_n vdd precharge
Cbl15 bl15 vss 12f $ 32 um of metal2 and 15 idle cells' drains
Cblb15 blb15 vss 12f $ 32 um of metal2 and 15 idle cells' drains

* INITIAL STATE
* side 0 starts with q high and sweeps bl, side 1 starts with q low and sweeps blb. The tested cell
* takes .ic, because a nodeset let the second half settle near the cell's metastable point at ff,
* -20 C and 1.95 V.
.ic v(xcell.q)={vdd*(1 - side)} v(xcell.qb)={vdd*side}
.nodeset v(xcol1.q)=0 v(xcol1.qb)={vdd} v(xcol2.q)=0 v(xcol2.qb)={vdd} v(xcol3.q)=0 v(xcol3.qb)={vdd}
.nodeset v(xcol4.q)=0 v(xcol4.qb)={vdd} v(xcol5.q)=0 v(xcol5.qb)={vdd} v(xcol6.q)=0 v(xcol6.qb)={vdd}
.nodeset v(xcol7.q)=0 v(xcol7.qb)={vdd} v(xcol8.q)=0 v(xcol8.qb)={vdd} v(xcol9.q)=0 v(xcol9.qb)={vdd}
.nodeset v(xcol10.q)=0 v(xcol10.qb)={vdd} v(xcol11.q)=0 v(xcol11.qb)={vdd} v(xcol12.q)=0 v(xcol12.qb)={vdd}
.nodeset v(xcol13.q)=0 v(xcol13.qb)={vdd} v(xcol14.q)=0 v(xcol14.qb)={vdd} v(xcol15.q)=0 v(xcol15.qb)={vdd}
.nodeset v(xrow1.q)=0 v(xrow1.qb)={vdd} v(xrow2.q)=0 v(xrow2.qb)={vdd} v(xrow3.q)=0 v(xrow3.qb)={vdd}
.nodeset v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)=0 v(xrow5.qb)={vdd} v(xrow6.q)=0 v(xrow6.qb)={vdd}
.nodeset v(xrow7.q)=0 v(xrow7.qb)={vdd} v(xrow8.q)=0 v(xrow8.qb)={vdd} v(xrow9.q)=0 v(xrow9.qb)={vdd}
.nodeset v(xrow10.q)=0 v(xrow10.qb)={vdd} v(xrow11.q)=0 v(xrow11.qb)={vdd} v(xrow12.q)=0 v(xrow12.qb)={vdd}
.nodeset v(xrow13.q)=0 v(xrow13.qb)={vdd} v(xrow14.q)=0 v(xrow14.qb)={vdd} v(xrow15.q)=0 v(xrow15.qb)={vdd}

.save v(wl) v(bl0) v(blb0) v(xcell.q) v(xcell.qb)

.control
* WRITE 0 INTO Q
tran 20p 83n 0 50p
meas tran wl_write find v(wl) at=2n
meas tran held_q find v(xcell.q) at=2n
meas tran margin0 find v(bl0) when v(xcell.q)=v(xcell.qb) fall=1
set first = $&margin0
set first_held = $&held_q
set supply = $&wl_write

* WRITE 1 INTO Q
alterparam side=1
reset
tran 20p 83n 0 50p
meas tran held_qb find v(xcell.qb) at=2n
meas tran margin1 find v(blb0) when v(xcell.qb)=v(xcell.q) fall=1

* A half whose cell did not hold its start state, or whose write never flipped it, gives no figure.
let valid = ($first_held gt 0.5 * $supply) * (held_qb gt 0.5 * $supply) * ($first gt 0) * (margin1 gt 0)
let margin_mv = 1000 * margin1
if $first < margin1
  let margin_mv = 1000 * $first
end
if valid
  echo margin_mv = $&margin_mv
else
  echo write_margin: a half did not start from its state or did not flip
end
.endc

.end
