arolow-sram drawn slice alone: a read of 0 from a 0.6 ns wordline pulse at the code-011 level

* Cell 0 stores 0 and the other 15 store 1, so they leak into blb, the reference of the read.
* Every line comes through 2 kohm with a 0.1 ns edge; the wordline source stands for the row
* driver, at 0.8 VDD. Precharge ends at 1 ns, the wordline is up from 1.5 to 2.1 ns, and sae
* fires at 2.1 ns as the wordline falls.
.include ../spice/column_slice.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROL
vpre_n pre_n_s 0 pwl(0 0 1n 0 1.1n {vdd})
vwl wl0_s 0 pwl(0 0 1.5n 0 1.6n {0.8*vdd} 2.1n {0.8*vdd} 2.2n 0)
vsel sel_s 0 {vdd}
vsel_n sel_n_s 0 0
vwr_en wr_en_s 0 0
vd d_s 0 0
vsae sae_s 0 pwl(0 0 2.1n 0 2.2n {vdd})
rpre_n pre_n_s pre_n 2k
rwl wl0_s wl0 2k
rsel sel_s sel 2k
rsel_n sel_n_s sel_n 2k
rwr_en wr_en_s wr_en 2k
rd d_s d 2k
rsae sae_s sae 2k

* IDLE WORDLINES
rwl1 wl1 vss 2k
rwl2 wl2 vss 2k
rwl3 wl3 vss 2k
rwl4 wl4 vss 2k
rwl5 wl5 vss 2k
rwl6 wl6 vss 2k
rwl7 wl7 vss 2k
rwl8 wl8 vss 2k
rwl9 wl9 vss 2k
rwl10 wl10 vss 2k
rwl11 wl11 vss 2k
rwl12 wl12 vss 2k
rwl13 wl13 vss 2k
rwl14 wl14 vss 2k
rwl15 wl15 vss 2k

xslice bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sel sel_n dl dlb wr_en d
+ sae q vdd vss column_slice
cq q vss 5f

* STATE
.ic v(xslice.xcell0.q)=0 v(xslice.xcell0.qb)={vdd}
.ic v(xslice.xcell1.q)={vdd} v(xslice.xcell1.qb)=0
.ic v(xslice.xcell2.q)={vdd} v(xslice.xcell2.qb)=0
.ic v(xslice.xcell3.q)={vdd} v(xslice.xcell3.qb)=0
.ic v(xslice.xcell4.q)={vdd} v(xslice.xcell4.qb)=0
.ic v(xslice.xcell5.q)={vdd} v(xslice.xcell5.qb)=0
.ic v(xslice.xcell6.q)={vdd} v(xslice.xcell6.qb)=0
.ic v(xslice.xcell7.q)={vdd} v(xslice.xcell7.qb)=0
.ic v(xslice.xcell8.q)={vdd} v(xslice.xcell8.qb)=0
.ic v(xslice.xcell9.q)={vdd} v(xslice.xcell9.qb)=0
.ic v(xslice.xcell10.q)={vdd} v(xslice.xcell10.qb)=0
.ic v(xslice.xcell11.q)={vdd} v(xslice.xcell11.qb)=0
.ic v(xslice.xcell12.q)={vdd} v(xslice.xcell12.qb)=0
.ic v(xslice.xcell13.q)={vdd} v(xslice.xcell13.qb)=0
.ic v(xslice.xcell14.q)={vdd} v(xslice.xcell14.qb)=0
.ic v(xslice.xcell15.q)={vdd} v(xslice.xcell15.qb)=0

.save v(dl) v(dlb) v(sae) v(q)
.tran 0.01n 4n

* SPLIT AND SENSE
.meas tran dl_at_sae find v(dl) when v(sae)='vdd/2' rise=1
.meas tran dlb_at_sae find v(dlb) when v(sae)='vdd/2' rise=1
.meas tran split_mv param='(dlb_at_sae-dl_at_sae)*1e3'
.meas tran sense trig v(sae) val='vdd/2' rise=1 targ v(q) val='vdd/2' fall=1
.meas tran sense_ns param='sense*1e9'
