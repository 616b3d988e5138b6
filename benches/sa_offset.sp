* sa_offset: sense amplifier input offset from a floating, cell-driven bitline pair
.include $ROOT/spice/bitcell.spice

* base: the shorter wordline pulse, so both bitlines move
* qstart: output latch state before the read
.param base=60p
.param qstart=0

* bitline wire, estimated until the slice is extracted
.param cbl_wire=5f

* the other 15 cells of a row (30 access gates of 1.3 fF) and the wordline wire
.param cwl=50f

.param twloff=1.1n
.param tsae='twloff + 0.2n'
.param tend='tsae + 1.3n'
.csparam vdd_c={vdd}
.csparam base_c={base}
.csparam twloff_c={twloff}
.csparam tend_c={tend}

* At the default tolerances the split moved by up to 3 mV, and not
* monotonically, as dt stepped by 0.1 ps; chgtol matters because the
* bitlines and sense nodes are a few fF.
.option reltol=3e-4 chgtol=1e-16

Vdd vdd 0 {vdd}

* precharge off before the wordlines rise
Vpre pre_in 0 PWL(0 0 0.2n 0 0.25n {vdd})
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2

* Cell 0 pulls BL0 down and cell 1 pulls BLB0 down. Both wordlines fall
* together at twloff. The control block below sets their pulses for each
* read: wordline 1 rises dt ahead of wordline 0, or behind it for a negative
* dt, so Q reads 1 for a large positive dt.
Vwl0 wl0_in 0 PULSE(0 {vdd} {twloff - 30p - base} 30p 30p {base} 20n)
Vwl1 wl1_in 0 PULSE(0 {vdd} {twloff - 30p - base} 30p 30p {base} 20n)
* buf_16 is the kit buffer nearest the row decoder's wordline driver
Xbwl0 wl0_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_16
Xbwl1 wl1_in 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_16
Cwl0 wl0 0 {cwl}
Cwl1 wl1 0 {cwl}
Xbwloff 0 0 0 vdd vdd wloff sky130_fd_sc_hd__buf_2

* SAE fires once both wordlines are down, and the read mux turns off with it
Vsae sae_in 0 PULSE(0 {vdd} {tsae} 30p 30p 1n 20n)
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbr0 sae_in 0 0 vdd vdd rsel0_b sky130_fd_sc_hd__buf_2
Xbr1 vdd 0 0 vdd vdd rsel1_b sky130_fd_sc_hd__buf_2

* write path idle
Xbw0 0 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbw1 0 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
Xbd 0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xbwen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2

* column 0: the two driving cells and 14 idle ones
Xc0_0 bl0 blb0 wl0 q0_0 qb0_0 vdd 0 bitcell
Xc1_0 bl0 blb0 wl1 q1_0 qb1_0 vdd 0 bitcell
Xc2_0 bl0 blb0 wloff q2_0 qb2_0 vdd 0 bitcell
Xc3_0 bl0 blb0 wloff q3_0 qb3_0 vdd 0 bitcell
Xc4_0 bl0 blb0 wloff q4_0 qb4_0 vdd 0 bitcell
Xc5_0 bl0 blb0 wloff q5_0 qb5_0 vdd 0 bitcell
Xc6_0 bl0 blb0 wloff q6_0 qb6_0 vdd 0 bitcell
Xc7_0 bl0 blb0 wloff q7_0 qb7_0 vdd 0 bitcell
Xc8_0 bl0 blb0 wloff q8_0 qb8_0 vdd 0 bitcell
Xc9_0 bl0 blb0 wloff q9_0 qb9_0 vdd 0 bitcell
Xc10_0 bl0 blb0 wloff q10_0 qb10_0 vdd 0 bitcell
Xc11_0 bl0 blb0 wloff q11_0 qb11_0 vdd 0 bitcell
Xc12_0 bl0 blb0 wloff q12_0 qb12_0 vdd 0 bitcell
Xc13_0 bl0 blb0 wloff q13_0 qb13_0 vdd 0 bitcell
Xc14_0 bl0 blb0 wloff q14_0 qb14_0 vdd 0 bitcell
Xc15_0 bl0 blb0 wloff q15_0 qb15_0 vdd 0 bitcell

* Column 1 is deselected and joins the sense inputs only through the read
* mux's off devices, so it has no cells.
Cbl0 bl0 0 {cbl_wire}
Cblb0 blb0 0 {cbl_wire}
Cbl1 bl1 0 {cbl_wire}
Cblb1 blb1 0 {cbl_wire}
Xpre0 bl0 blb0 pre_b vdd 0 precharge
Xpre1 bl1 blb1 pre_b vdd 0 precharge

Xmux bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 pre_b vdd 0 column_mux
Xwd d wen wbl wblb vdd 0 write_driver
Xsa sbl sblb sae q vdd 0 sense_amp

* Q load
Xql q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
Cq q 0 10f

* cell r holds r mod 2, so the idle cells leak from both bitlines alike
.ic v(q0_0)=0 v(qb0_0)={vdd} v(q1_0)={vdd} v(qb1_0)=0 v(q2_0)=0 v(qb2_0)={vdd}
+ v(q3_0)={vdd} v(qb3_0)=0 v(q4_0)=0 v(qb4_0)={vdd} v(q5_0)={vdd} v(qb5_0)=0
+ v(q6_0)=0 v(qb6_0)={vdd} v(q7_0)={vdd} v(qb7_0)=0 v(q8_0)=0 v(qb8_0)={vdd}
+ v(q9_0)={vdd} v(qb9_0)=0 v(q10_0)=0 v(qb10_0)={vdd} v(q11_0)={vdd} v(qb11_0)=0
+ v(q12_0)=0 v(qb12_0)={vdd} v(q13_0)={vdd} v(qb13_0)=0 v(q14_0)=0 v(qb14_0)={vdd}
+ v(q15_0)={vdd} v(qb15_0)=0
.ic v(xsa.l)={qstart} v(xsa.lb)={vdd - qstart}

.save v(vdd) v(q) v(sae) v(sbl) v(sblb)

.control
* Each run is one read at dt = next with the output latch preset to qstart.
* It leaves split (V) and qhigh. The pulses are changed by alter, because a
* reset parses the kit's models again and took longer than the read itself.
* The resolve time beyond the offset is left to benches/sa_resolve.sp,
* outside CI.
let tol = 1e-3
let limit = 20
let dt_max = 0.4e-9
let runs = 0

* Vectors made after a tran live in its plot and vanish with the next one, so
* every vector the runs share is made here, in the const plot.
let next = 0
let step = 4e-12
let have_lo = 0
let have_hi = 0
let dt_lo = 0
let dt_hi = 0
let s_lo = 0
let s_hi = 0
let going = 1
let frac = 0
let qhigh = 0
let found = 0
let offset = 0
let width = 0
let start = 0

* Bracket: from dt = 0, step away from the first decision, doubling the step.
* Then bisect: aim dt at the middle of the bracket's two splits by linear
* interpolation, kept off the bracket's ends.
while going
  let width = base_c + 0.5 * (abs(next) - next)
  let start = twloff_c - 30e-12 - width
  alter @vwl0[pulse] = [ 0 $&vdd_c $&start 30p 30p $&width 20n ]
  let width = base_c + 0.5 * (abs(next) + next)
  let start = twloff_c - 30e-12 - width
  alter @vwl1[pulse] = [ 0 $&vdd_c $&start 30p 30p $&width 20n ]
  tran 20p $&tend_c 0 50p
  let half = v(vdd)[0] / 2
  let sdiff = v(sbl) - v(sblb)
  meas tran split find sdiff when v(sae)=$&half rise=1 > /dev/null
  let last = length(v(q)) - 1
  let qhigh = v(q)[last] gt half
  let runs = runs + 1
  echo "run $&runs: dt $&next s, split $&split V, q high $&qhigh"

  if qhigh
    let dt_hi = next
    let s_hi = split
    let have_hi = 1
  else
    let dt_lo = next
    let s_lo = split
    let have_lo = 1
  end

  if have_lo and have_hi
    let frac = ((s_lo + s_hi) / 2 - s_lo) / (s_hi - s_lo)
    if frac lt 0.1
      let frac = 0.1
    end
    if frac gt 0.9
      let frac = 0.9
    end
    let next = dt_lo + frac * (dt_hi - dt_lo)
    let going = (s_hi - s_lo) gt tol
  else
    if have_hi
      let next = next - step
    else
      let next = next + step
    end
    let step = 2 * step
    let going = abs(next) le dt_max
  end
  if runs ge limit
    let going = 0
  end
end

let found = have_lo and have_hi
if found
  let found = ((s_hi - s_lo) gt 0) and ((s_hi - s_lo) le tol)
end
if found
  let offset = (s_lo + s_hi) / 2
  let offset_mv = 1000 * offset
  echo "offset_mv = $&offset_mv"
else
  echo "no offset found: bracket $&s_lo V to $&s_hi V after $&runs runs"
end
.endc
.end
