decoder: one-hot wordlines over all 16 addresses, wordline rise, input latch
.include $ROOT/spice/bitcell.spice

* wordline segment: one cell and a sixteenth of the wire (100 ohm, 10 fF)
.subckt wire_cell IN OUT Q QB VDD VSS
R1 IN OUT 6.25
C1 OUT VSS 0.625f
X1 VDD VDD OUT Q QB VDD VSS bitcell
.ends

* Cells of an untimed row have their storage nodes tied to alternating values, so they
* load the wordline like settled cells and need no initial condition.
.subckt tied_row WL VDD VSS
X0 WL N1 VSS VDD VDD VSS wire_cell
X1 N1 N2 VDD VSS VDD VSS wire_cell
X2 N2 N3 VSS VDD VDD VSS wire_cell
X3 N3 N4 VDD VSS VDD VSS wire_cell
X4 N4 N5 VSS VDD VDD VSS wire_cell
X5 N5 N6 VDD VSS VDD VSS wire_cell
X6 N6 N7 VSS VDD VDD VSS wire_cell
X7 N7 N8 VDD VSS VDD VSS wire_cell
X8 N8 N9 VSS VDD VDD VSS wire_cell
X9 N9 N10 VDD VSS VDD VSS wire_cell
X10 N10 N11 VSS VDD VDD VSS wire_cell
X11 N11 N12 VDD VSS VDD VSS wire_cell
X12 N12 N13 VSS VDD VDD VSS wire_cell
X13 N13 N14 VDD VSS VDD VSS wire_cell
X14 N14 N15 VSS VDD VDD VSS wire_cell
X15 N15 N16 VDD VSS VDD VSS wire_cell
.ends

Vsup vdd 0 {vdd}

* address and enable: slots of 3 ns, address from 0.1 ns, WLEN from 0.5 to 1.8 ns
Vs0 s0 0 pulse(0 {vdd} 3.1n 100p 100p 2.9n 6n)
Vs1 s1 0 pulse(0 {vdd} 6.1n 100p 100p 5.9n 12n)
Vs2 s2 0 pulse(0 {vdd} 12.1n 100p 100p 11.9n 24n)
Vs3 s3 0 pulse(0 {vdd} 24.1n 100p 100p 23.9n 48n)
Vse se 0 pulse(0 {vdd} 0.5n 100p 100p 1.2n 3n)
Xb0 s0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
Xb1 s1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
Xb2 s2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
Xb3 s3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
* WLEN carries 16 NAND3 inputs, so it gets a buf_4
Xbe se 0 0 vdd vdd wlen sky130_fd_sc_hd__buf_4

Xdec a0 a1 a2 a3 wlen 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* wordline loads
Xrow0 wl0 vdd 0 tied_row
Xrow1 wl1 vdd 0 tied_row
Xrow2 wl2 vdd 0 tied_row
Xrow3 wl3 vdd 0 tied_row
Xrow4 wl4 vdd 0 tied_row
Xrow5 wl5 vdd 0 tied_row
Xrow6 wl6 vdd 0 tied_row
Xrow7 wl7 vdd 0 tied_row
Xrow8 wl8 vdd 0 tied_row
Xrow9 wl9 vdd 0 tied_row
Xrow10 wl10 vdd 0 tied_row
Xrow11 wl11 vdd 0 tied_row
Xrow12 wl12 vdd 0 tied_row
Xrow13 wl13 vdd 0 tied_row
Xrow14 wl14 vdd 0 tied_row

* timed row 15: free cells set to a checkerboard, read from precharged bitlines
Xt0 wl15 w1 q0 qb0 vdd 0 wire_cell
Xt1 w1 w2 q1 qb1 vdd 0 wire_cell
Xt2 w2 w3 q2 qb2 vdd 0 wire_cell
Xt3 w3 w4 q3 qb3 vdd 0 wire_cell
Xt4 w4 w5 q4 qb4 vdd 0 wire_cell
Xt5 w5 w6 q5 qb5 vdd 0 wire_cell
Xt6 w6 w7 q6 qb6 vdd 0 wire_cell
Xt7 w7 w8 q7 qb7 vdd 0 wire_cell
Xt8 w8 w9 q8 qb8 vdd 0 wire_cell
Xt9 w9 w10 q9 qb9 vdd 0 wire_cell
Xt10 w10 w11 q10 qb10 vdd 0 wire_cell
Xt11 w11 w12 q11 qb11 vdd 0 wire_cell
Xt12 w12 w13 q12 qb12 vdd 0 wire_cell
Xt13 w13 w14 q13 qb13 vdd 0 wire_cell
Xt14 w14 w15 q14 qb14 vdd 0 wire_cell
Xt15 w15 wl15_far q15 qb15 vdd 0 wire_cell
.ic v(q0)={vdd} v(qb0)=0 v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0 v(q3)=0 v(qb3)={vdd}
.ic v(q4)={vdd} v(qb4)=0 v(q5)=0 v(qb5)={vdd} v(q6)={vdd} v(qb6)=0 v(q7)=0 v(qb7)={vdd}
.ic v(q8)={vdd} v(qb8)=0 v(q9)=0 v(qb9)={vdd} v(q10)={vdd} v(qb10)=0 v(q11)=0 v(qb11)={vdd}
.ic v(q12)={vdd} v(qb12)=0 v(q13)=0 v(qb13)={vdd} v(q14)={vdd} v(qb14)=0 v(q15)=0 v(qb15)={vdd}

* input latch: open, closed on a 0, open, closed on a 1, with D moving while closed
Vld ld_s 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0
+ 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0)
Vlg lg_s 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 14n {vdd} 14.1n 0)
Xld ld_s 0 0 vdd vdd ld sky130_fd_sc_hd__buf_2
Xlg lg_s 0 0 vdd vdd lg sky130_fd_sc_hd__buf_2
Xlgb lg_s 0 0 vdd vdd lgb sky130_fd_sc_hd__inv_2
Xlatch ld lg lgb lq vdd 0 input_latch
Xlq lq 0 0 vdd vdd lq_next sky130_fd_sc_hd__inv_2
Clq lq 0 25f

.save v(vdd) v(wlen) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(wl15_far) v(ld) v(lq)

* row 15 timing, far end of the wordline
.meas tran wl_rise trig v(wl15_far) val={0.1*vdd} rise=last targ v(wl15_far) val={0.9*vdd} rise=last
.meas tran wl_rise_ps param='wl_rise*1e12'
.meas tran wl_delay trig v(wlen) val={vdd/2} rise=last targ v(wl15_far) val={vdd/2} rise=last
.meas tran wl_delay_ps param='wl_delay*1e12'
.meas tran wl_off trig v(wlen) val={vdd/2} fall=last targ v(wl15_far) val={vdd/2} fall=last
.meas tran wl_off_ps param='wl_off*1e12'

* latch delay while open, and movement of Q while closed
.meas tran latch_rise trig v(ld) val={vdd/2} rise=1 targ v(lq) val={vdd/2} rise=1
.meas tran latch_fall trig v(ld) val={vdd/2} fall=1 targ v(lq) val={vdd/2} fall=1
.meas tran latch_ns param='max(latch_rise, latch_fall)*1e9'
.meas tran held_low max v(lq) from=6.5n to=11n
.meas tran held_high min v(lq) from=14.5n to=22n
.meas tran latch_droop_mv param='max(held_low, vdd - held_high)*1000'

* One-hot check. Each pair passes only if a minimum exceeds 0.8 VDD: the addressed
* wordline itself, or VDD less any other wordline. A window outside the run gives 0
* and a failed measure leaves the preset 0, so either counts as a failure.
.control
tran 10p 48n
let vsup = v(vdd)[0]
let failures = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high_from = $address * 3e-9 + 1.4e-9
  let high_to = $address * 3e-9 + 1.8e-9
  let low_from = $address * 3e-9 + 0.05e-9
  let low_to = $address * 3e-9 + 2.95e-9
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = 0
    if $row = $address
      meas tran level min v(wl$row) from=$&high_from to=$&high_to
    else
      let margin = v(vdd) - v(wl$row)
      meas tran level min margin from=$&low_from to=$&low_to
    end
    if level < 0.8 * vsup
      let failures = failures + 1
    end
  end
end
print failures
* Stop here, or ngspice evaluates the .meas lines a second time and fails their params.
quit
.endc
.end
