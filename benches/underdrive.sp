wordline underdrive of the row decoder over all eight codes
.include ../spice/row_decoder.spice
.include ../spice/replica_column.spice

* KLU ran this deck, then with 256 load cells, at tt in 232 s of CPU against 332 s with the default
* solver (signoff sim on commits beeb132 and 1851cdf), and every figure that a row reads stayed the
* same to four digits. noopiter starts the operating point with gmin stepping, as in the slice
* decks, because of the cells' start states.
.option klu noopiter

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
* Each input comes from a source through 2 kOhm with 150 ps edges. Each access takes 20 ns as in
* the sequencer's read: rd and wl_en rise at E0, wl_en falls at E1 and rd at E3, 5 ns before the
* next E0. The code changes while rd is low, and every access selects row 9.
va1 a1_src 0 {vdd}
ra1 a1_src a1 2k
va2 a2_src 0 0
ra2 a2_src a2 2k
va3 a3_src 0 0
ra3 a3_src a3 2k
va4 a4_src 0 {vdd}
ra4 a4_src a4 2k
ven wl_en_src 0 pulse(0 {vdd} 1n 150p 150p 4.85n 20n)
ren wl_en_src wl_en 2k
vrd rd_src 0 pulse(0 {vdd} 1n 150p 150p 14.85n 20n)
rrd rd_src rd 2k
vc0 code0_src 0 pwl(0 0 19.5n 0 19.65n {vdd} 39.5n {vdd} 39.65n 0 59.5n 0 59.65n {vdd} 79.5n {vdd} 79.65n 0 99.5n 0 99.65n {vdd} 119.5n {vdd} 119.65n 0 139.5n 0 139.65n {vdd})
rc0 code0_src code0 2k
vc1 code1_src 0 pwl(0 0 39.5n 0 39.65n {vdd} 79.5n {vdd} 79.65n 0 119.5n 0 119.65n {vdd})
rc1 code1_src code1 2k
vc2 code2_src 0 pwl(0 0 79.5n 0 79.65n {vdd})
rc2 code2_src code2 2k

* DECODER
xdec a1 a2 a3 a4 wl_en rd code0 code1 code2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl done
+ vdd vdd vdd vdd vdd 0 row_decoder

* REPLICA COLUMN
* Its precharge stays on, so rbl never trips the detector and each wordline stays up for the whole
* wl_en window, long enough to settle at the level that the charge sharing sets. In a macro read
* the replica closes the row after about 0.2 ns at tt, before the wordline has quite settled.
xreplica rbl rblb rwl 0 vdd 0 replica_column

* WORDLINE LOADS
* Every access selects row 9, which carries its sixteen cells with their bitlines held at VDD and
* a checkerboard stored in them. The other fifteen wordlines stay low, so their cells would only
* hang off-state pass gates on them; they keep their wire, and the unselected level that the deck
* prints is read on wordlines lighter than the array's, which makes it an upper bound.
xcell9_0 vdd vdd wl9 vdd 0 bitcell
xcell9_1 vdd vdd wl9 vdd 0 bitcell
xcell9_2 vdd vdd wl9 vdd 0 bitcell
xcell9_3 vdd vdd wl9 vdd 0 bitcell
xcell9_4 vdd vdd wl9 vdd 0 bitcell
xcell9_5 vdd vdd wl9 vdd 0 bitcell
xcell9_6 vdd vdd wl9 vdd 0 bitcell
xcell9_7 vdd vdd wl9 vdd 0 bitcell
xcell9_8 vdd vdd wl9 vdd 0 bitcell
xcell9_9 vdd vdd wl9 vdd 0 bitcell
xcell9_10 vdd vdd wl9 vdd 0 bitcell
xcell9_11 vdd vdd wl9 vdd 0 bitcell
xcell9_12 vdd vdd wl9 vdd 0 bitcell
xcell9_13 vdd vdd wl9 vdd 0 bitcell
xcell9_14 vdd vdd wl9 vdd 0 bitcell
xcell9_15 vdd vdd wl9 vdd 0 bitcell
.ic v(xcell9_0.q)={1*vdd}
.ic v(xcell9_1.q)={0*vdd}
.ic v(xcell9_2.q)={1*vdd}
.ic v(xcell9_3.q)={0*vdd}
.ic v(xcell9_4.q)={1*vdd}
.ic v(xcell9_5.q)={0*vdd}
.ic v(xcell9_6.q)={1*vdd}
.ic v(xcell9_7.q)={0*vdd}
.ic v(xcell9_8.q)={1*vdd}
.ic v(xcell9_9.q)={0*vdd}
.ic v(xcell9_10.q)={1*vdd}
.ic v(xcell9_11.q)={0*vdd}
.ic v(xcell9_12.q)={1*vdd}
.ic v(xcell9_13.q)={0*vdd}
.ic v(xcell9_14.q)={1*vdd}
.ic v(xcell9_15.q)={0*vdd}

* WORDLINE WIRE
cwl0 wl0 0 6f $ wordline wire, 32 um
cwl1 wl1 0 6f $ wordline wire, 32 um
cwl2 wl2 0 6f $ wordline wire, 32 um
cwl3 wl3 0 6f $ wordline wire, 32 um
cwl4 wl4 0 6f $ wordline wire, 32 um
cwl5 wl5 0 6f $ wordline wire, 32 um
cwl6 wl6 0 6f $ wordline wire, 32 um
cwl7 wl7 0 6f $ wordline wire, 32 um
cwl8 wl8 0 6f $ wordline wire, 32 um
cwl9 wl9 0 6f $ wordline wire, 32 um
cwl10 wl10 0 6f $ wordline wire, 32 um
cwl11 wl11 0 6f $ wordline wire, 32 um
cwl12 wl12 0 6f $ wordline wire, 32 um
cwl13 wl13 0 6f $ wordline wire, 32 um
cwl14 wl14 0 6f $ wordline wire, 32 um
cwl15 wl15 0 6f $ wordline wire, 32 um

.save v(wl_en) v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(xdec.vwl) v(xdec.xud.hdr_off) v(xdec.xud.leg_n2) v(xdec.in_n9) v(rwl)

.control
tran 10p 160n
let supply = v(vdd)[0]
let en_half = 0.5 * supply
let turn_off = 0.1 * supply

* LEVELS
* A read closes its wordline a few hundred ps after it opens, so each level is read as the driver
* input starts to rise at the end of the pulse, ahead of the coupling from that edge.
meas tran level_000 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=0n
let wl_ratio_000 = level_000 / supply
echo wl_ratio_000 = $&wl_ratio_000
meas tran level_001 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=20n
let wl_ratio_001 = level_001 / supply
echo wl_ratio_001 = $&wl_ratio_001
meas tran level_010 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=40n
let wl_ratio_010 = level_010 / supply
echo wl_ratio_010 = $&wl_ratio_010
meas tran level_011 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=60n
let wl_ratio_011 = level_011 / supply
echo wl_ratio_011 = $&wl_ratio_011
meas tran level_100 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=80n
let wl_ratio_100 = level_100 / supply
echo wl_ratio_100 = $&wl_ratio_100
meas tran level_101 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=100n
let wl_ratio_101 = level_101 / supply
echo wl_ratio_101 = $&wl_ratio_101
meas tran level_110 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=120n
let wl_ratio_110 = level_110 / supply
echo wl_ratio_110 = $&wl_ratio_110
meas tran level_111 find v(wl9) when v(xdec.in_n9)=$&turn_off rise=1 td=140n
let wl_ratio_111 = level_111 / supply
echo wl_ratio_111 = $&wl_ratio_111

* CODE 011 RISE AND DELAY
let low = 0.1 * level_011
let high = 0.9 * level_011
let half = 0.5 * level_011
meas tran wl_rise trig v(wl9) val=$&low rise=1 td=60n targ v(wl9) val=$&high rise=1 td=60n
meas tran wl_delay trig v(wl_en) val=$&en_half rise=1 td=60n targ v(wl9) val=$&half rise=1 td=60n
let wl_rise_ns = wl_rise * 1e9
let wl_delay_ns = wl_delay * 1e9
echo wl_rise_ns = $&wl_rise_ns
echo wl_delay_ns = $&wl_delay_ns

* CODE 111 RISE
let low = 0.1 * level_111
let high = 0.9 * level_111
meas tran wl_rise_111 trig v(wl9) val=$&low rise=1 td=140n targ v(wl9) val=$&high rise=1 td=140n
let wl_rise_111_ns = wl_rise_111 * 1e9
echo wl_rise_111_ns = $&wl_rise_111_ns

* ORDER OF STEPS
let monotonic = (wl_ratio_000 gt wl_ratio_001) * (wl_ratio_001 gt wl_ratio_010) * (wl_ratio_010 gt wl_ratio_011) * (wl_ratio_011 gt wl_ratio_100) * (wl_ratio_100 gt wl_ratio_101) * (wl_ratio_101 gt wl_ratio_110) * (wl_ratio_110 gt wl_ratio_111)
echo monotonic = $&monotonic

* HEADER AND LEGS AHEAD OF THE WORDLINE AT CODE 111
let hdr_mark = 0.9 * supply
let leg_mark = 0.1 * supply
let start_mark = 0.05 * supply
meas tran t_hdr_off when v(xdec.xud.hdr_off)=$&hdr_mark rise=1 td=140n
meas tran t_leg_closed when v(xdec.xud.leg_n2)=$&leg_mark fall=1 td=140n
meas tran t_wl_start when v(wl9)=$&start_mark rise=1 td=140n
let header_lead_ns = (t_wl_start - t_hdr_off) * 1e9
let leg_lead_ns = (t_wl_start - t_leg_closed) * 1e9
echo header_lead_ns = $&header_lead_ns
echo leg_lead_ns = $&leg_lead_ns

* UNSELECTED ROWS
let peak = 0
foreach row 0 1 2 3 4 5 6 7 8 10 11 12 13 14 15
  let top = vecmax(v(wl$row))
  let peak = peak * (peak ge top) + top * (peak lt top)
end
let unselected_ratio = peak / supply
echo unselected_ratio = $&unselected_ratio
.endc

