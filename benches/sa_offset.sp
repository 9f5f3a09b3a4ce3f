sense amplifier input offset by bisection
* dv is dl minus dlb at sae, centred vcm_drop below VDD
.param dv=0

* COMMON MODE AT SAE
* The extracted slice's common mode at the fire of the latch tails (slice_read cm_drop_mv, nominal
* cell, code 011, replica-timed read with three active replica cells and the done gate) at each
* corner's own supply and temperature: 168, 108, 194, 91 and 75 mV at tt, ss_cold, ff_hot, sf_cold
* and fs_hot (slice_read, signoff sim on the tree that adds done_gate and dl_precharge, and the
* sign-off run of commit 08dc598). A deck is given no corner name, so the table is keyed on the
* kit's nfet vth0 shift, which is unique to each process and so to each corner here (sf, ff, tt, ss,
* fs in the order of the table). A row can still set vcm_drop itself.
.param process_shift=sw_vth0_sky130_fd_pr__nfet_01v8
.param vcm_drop='process_shift < -0.021 ? 0.091 : process_shift < -0.0075 ? 0.194 : process_shift < 0.0075 ? 0.168 : process_shift < 0.021 ? 0.108 : 0.075'
.param t_release=2n t_set=2.2n t_sae=4.6n

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* SELECTED COLUMN
Vbl source_bl 0 PWL(0 {vdd} {t_set} {vdd} {t_set+150p} {vdd-vcm_drop+dv/2})
Vblb source_blb 0 PWL(0 {vdd} {t_set} {vdd} {t_set+150p} {vdd-vcm_drop-dv/2})
Rbl source_bl bl0 5k
Rblb source_blb blb0 5k
Cbl bl0 0 20f
Cblb blb0 0 20f
xmux0 bl0 blb0 dl dlb vdd vss vdd vss col_mux

* UNSELECTED COLUMN
Rbl1 vdd bl1 5k
Rblb1 vdd blb1 5k
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
xmux1 bl1 blb1 dl dlb vss vdd vdd vss col_mux

* DATA LINES
Cdl dl 0 5f
Cdlb dlb 0 5f
Vpre source_pre 0 PWL(0 0 {t_release} 0 {t_release+150p} {vdd})
Rpre source_pre pre_n 2k
xpre dl dlb pre_n vdd precharge
xwrite dl dlb vss vss vdd vss write_driver

* SENSE AMPLIFIER
Vsae source_sae 0 PWL(0 0 {t_sae} 0 {t_sae+150p} {vdd})
Rsae source_sae sae 2k
xsa dl dlb sae q vdd vss sense_amp
Cq q 0 5f

.control
save q vdd
setplot const
let lo = -0.5
let hi = 0.5
let qlo = 0
let qhi = 0
let qmid = 0
let vhalf = 0
let count = 0

* BRACKET
* q is read 4 ns after sae. Near the offset the latch resolves slowly at 1.4 V, and a read at 2 ns
* biased the figure by about 2 mV at ss_cold. At sf_cold the inputs sit 0.68 V below VDD and
* single samples reach 200 mV, so the bracket is +-500 mV.
* Steps are held to 20 ps. Against 5 ps steps the offset moved by under 0.1 mV in one sample at
* each of tt, ss_cold, ff_hot and sf_cold.
alterparam dv = $&lo
reset
tran 5p 8.6n 0 20p
let last = length(v(q)) - 1
let qlo = v(q)[last]
let vhalf = 0.5 * v(vdd)[last]
destroy all
alterparam dv = $&hi
reset
tran 5p 8.6n 0 20p
let last = length(v(q)) - 1
let qhi = v(q)[last]
destroy all
if (qlo > vhalf) or (qhi < vhalf)
  echo "error: offset not bracketed within +-500 mV"
  quit 1
end

* BISECTION
while count < 16
  let mid = 0.5 * (lo + hi)
  alterparam dv = $&mid
  reset
  tran 5p 8.6n 0 20p
  let last = length(v(q)) - 1
  let qmid = v(q)[last]
  destroy all
  if qmid > vhalf
    let hi = mid
  else
    let lo = mid
  end
  let count = count + 1
end

let offset = 500 * (lo + hi)
echo "offset_mv = $&offset"
quit 0
.endc
.end
