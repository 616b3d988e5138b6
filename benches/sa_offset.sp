* sa_offset: sense amplifier input offset by bisection, resolve time at 20 mV
.param dv=0
.param dvc=0
.param rsrc=20k

* first cycle mirrors the second about dvc, so Q toggles
.param dva='2*dvc - dv'
.param bl_a='vdd - 0.5*(abs(dva) - dva)'
.param blb_a='vdd - 0.5*(abs(dva) + dva)'
.param bl_b='vdd - 0.5*(abs(dv) - dv)'
.param blb_b='vdd - 0.5*(abs(dv) + dv)'

Vdd vdd 0 {vdd}

* control inputs through kit buffers
Vpre pre_in 0 PULSE(0 {vdd} 1n 100p 100p 3.7n 5n)
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
Vsae sae_in 0 PULSE(0 {vdd} 3.5n 100p 100p 1.2n 5n)
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbr0 0 0 0 vdd vdd rsel0_b sky130_fd_sc_hd__buf_2
Xbr1 vdd 0 0 vdd vdd rsel1_b sky130_fd_sc_hd__buf_2
Xbw0 0 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbw1 0 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
Xbd 0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xbwen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

* bitline load and precharge, both columns
Cbl0 bl0 0 14f
Cblb0 blb0 0 14f
Cbl1 bl1 0 14f
Cblb1 blb1 0 14f
Xpre0 bl0 blb0 pre_b vdd 0 precharge
Xpre1 bl1 blb1 pre_b vdd 0 precharge

* Cell stand-in: each bitline of column 0 settles through 20 kohm (about the
* cell's on resistance) to its level for the cycle, to within 1% by SAE. Only
* the lower side moves, as in a read.
Vbl bl_src 0 PWL(0 {vdd} 1.2n {vdd} 1.5n {bl_a} 4.8n {bl_a} 4.95n {vdd}
+ 6.2n {vdd} 6.5n {bl_b} 9.8n {bl_b} 9.95n {vdd})
Vblb blb_src 0 PWL(0 {vdd} 1.2n {vdd} 1.5n {blb_a} 4.8n {blb_a} 4.95n {vdd}
+ 6.2n {vdd} 6.5n {blb_b} 9.8n {blb_b} 9.95n {vdd})
Rbl bl_src bl0 {rsrc}
Rblb blb_src blb0 {rsrc}

Xmux bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 vdd 0 column_mux
Xwd d wen wbl wblb vdd 0 write_driver
Xsa sbl sblb sae q vdd 0 sense_amp

* Q load
Xql q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
Cq q 0 10f

.save v(vdd) v(q) v(sae)

.control
* vectors made before the first tran live in the const plot and persist
let lo = -0.06
let hi = 0.06
let mid = 0
let center = 0
let offset = 0
let worst = 0
let ok = 1
let polarity = 1
let count = 0

* bisection on the input difference, Q read at the end, after SAE has fallen
while count < 12
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p 10.5n
  let half = v(vdd)[0] / 2
  let last = length(v(q)) - 1
  let qend = v(q)[last]
  if qend gt half
    let hi = mid
  else
    let lo = mid
  end
  let count = count + 1
end
let offset = 1000 * (lo + hi) / 2
echo "offset_mv = $&offset"

* 20 mV beyond this sample's offset: Q rises, then falls
while polarity gt -2
  let center = offset / 1000
  let mid = center + 0.02 * polarity
  alterparam dvc = $&center
  alterparam dv = $&mid
  reset
  tran 10p 10.5n
  let half = v(vdd)[0] / 2
  meas tran qa find v(q) at=4.95n
  meas tran qb find v(q) at=10.45n
  if polarity gt 0
    let good = (qa lt half) and (qb gt half)
  else
    let good = (qa gt half) and (qb lt half)
  end
  if good
    meas tran tsae when v(sae)=$&half rise=2
    meas tran tq when v(q)=$&half cross=1 from=8n
    let delay = (tq - tsae) * 1e12
    if delay gt worst
      let worst = delay
    end
  else
    let ok = 0
  end
  let polarity = polarity - 2
end
if ok
  echo "resolve_ps = $&worst"
else
  echo "no Q transition at 20 mV overdrive"
end
.endc
.end
