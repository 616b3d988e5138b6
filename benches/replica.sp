* replica: sense-enable delay and bitline split over the eight trim codes
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice

.param code=0
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* inputs through kit buffers
Vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
Xbclk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce vbuf 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe 0 0 0 vbuf vbuf we_l sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4_l sky130_fd_sc_hd__buf_2
Xba0 0 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 0 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 0 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 0 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Vt0 t0_in 0 {vdd*(code-2*floor(code/2))}
Vt1 t1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_in 0 {vdd*floor(code/4)}
Xbt0 t0_in 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_in 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_in 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2

* control
Xtc clk ce we_l a4_l rdone pre_b latch_g latch_gb wlen rwlen sae wen rsel0_b rsel1_b wsel0 wsel1 vdd 0 timing_control
Xdec a0 a1 a2 a3 wlen wld0 wld1 wld2 wld3 wld4 wld5 wld6 wld7 wld8 wld9 wld10 wld11 wld12 wld13 wld14 wld15 vdd 0 row_decoder
Xrep rwlen pre_b trim0 trim1 trim2 rbl rdone vdd 0 replica_column

* estimated wires: as placed in the top level (spice/issar.spice)
Rwl0 wld0 wl0 100
Cwl0a wld0 0 5f
Cwl0b wl0 0 5f
Crbl rbl 0 10f
Cbl bl 0 5f
Cblb blb 0 5f
Cwlen wlen 0 10f

* PRE_B wire across the eight slices, with the two precharges of each slice;
* the idle columns' bitlines are held at VDD, only their gates load PRE_B
Rpre0 pre_b pre0 25
Cpre0 pre0 0 3f
Rpre1 pre0 pre1 25
Cpre1 pre1 0 3f
Rpre2 pre1 pre2 25
Cpre2 pre2 0 3f
Rpre3 pre2 pre3 25
Cpre3 pre3 0 3f
Rpre4 pre3 pre4 25
Cpre4 pre4 0 3f
Rpre5 pre4 pre5 25
Cpre5 pre5 0 3f
Rpre6 pre5 pre6 25
Cpre6 pre6 0 3f
Rpre7 pre6 pre7 25
Cpre7 pre7 0 3f
Xpl0a vdd vdd pre0 vdd 0 precharge
Xpl0b vdd vdd pre0 vdd 0 precharge
Xpl1a vdd vdd pre1 vdd 0 precharge
Xpl1b vdd vdd pre1 vdd 0 precharge
Xpl2a vdd vdd pre2 vdd 0 precharge
Xpl2b vdd vdd pre2 vdd 0 precharge
Xpl3a vdd vdd pre3 vdd 0 precharge
Xpl3b vdd vdd pre3 vdd 0 precharge
Xpl4a vdd vdd pre4 vdd 0 precharge
Xpl4b vdd vdd pre4 vdd 0 precharge
Xpl5a vdd vdd pre5 vdd 0 precharge
Xpl5b vdd vdd pre5 vdd 0 precharge
Xpl6a vdd vdd pre6 vdd 0 precharge
Xpl6b vdd vdd pre6 vdd 0 precharge
Xpl7b vdd vdd pre7 vdd 0 precharge

* SAE wire across the eight slices, sense amplifiers along it
Rsae0 sae sae0 25
Csae0 sae0 0 2.5f
Rsae1 sae0 sae1 25
Csae1 sae1 0 2.5f
Rsae2 sae1 sae2 25
Csae2 sae2 0 2.5f
Rsae3 sae2 sae3 25
Csae3 sae3 0 2.5f
Rsae4 sae3 sae4 25
Csae4 sae4 0 2.5f
Rsae5 sae4 sae5 25
Csae5 sae5 0 2.5f
Rsae6 sae5 sae6 25
Csae6 sae6 0 2.5f
Rsae7 sae6 sae7 25
Csae7 sae7 0 2.5f
Xsa0 vdd vdd sae0 q0 vdd 0 sense_amp
Xsa1 vdd vdd sae1 q1 vdd 0 sense_amp
Xsa2 vdd vdd sae2 q2 vdd 0 sense_amp
Xsa3 vdd vdd sae3 q3 vdd 0 sense_amp
Xsa4 vdd vdd sae4 q4 vdd 0 sense_amp
Xsa5 vdd vdd sae5 q5 vdd 0 sense_amp
Xsa6 vdd vdd sae6 q6 vdd 0 sense_amp
Xsa7 sbl sblb sae7 q7 vdd 0 sense_amp
Xqload q7 0 0 vbuf vbuf q7n sky130_fd_sc_hd__inv_1
Cq7 q7 0 10f

* copy of a row bitline pair: row 0 reads a 0 onto BL
Xpre bl blb pre7 vdd 0 precharge
Xmux bl blb vdd vdd sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 vdd 0 column_mux
Xwd 0 wen wbl wblb vdd 0 write_driver
Xc0 bl blb wl0 cq0 cqb0 vdd 0 bitcell
Xc1 bl blb 0 cq1 cqb1 vdd 0 bitcell
Xc2 bl blb 0 cq2 cqb2 vdd 0 bitcell
Xc3 bl blb 0 cq3 cqb3 vdd 0 bitcell
Xc4 bl blb 0 cq4 cqb4 vdd 0 bitcell
Xc5 bl blb 0 cq5 cqb5 vdd 0 bitcell
Xc6 bl blb 0 cq6 cqb6 vdd 0 bitcell
Xc7 bl blb 0 cq7 cqb7 vdd 0 bitcell
Xc8 bl blb 0 cq8 cqb8 vdd 0 bitcell
Xc9 bl blb 0 cq9 cqb9 vdd 0 bitcell
Xc10 bl blb 0 cq10 cqb10 vdd 0 bitcell
Xc11 bl blb 0 cq11 cqb11 vdd 0 bitcell
Xc12 bl blb 0 cq12 cqb12 vdd 0 bitcell
Xc13 bl blb 0 cq13 cqb13 vdd 0 bitcell
Xc14 bl blb 0 cq14 cqb14 vdd 0 bitcell
Xc15 bl blb 0 cq15 cqb15 vdd 0 bitcell
* rest of row 0, on precharged bitlines
Xw1 vdd vdd wl0 wq1 wqb1 vdd 0 bitcell
Xw2 vdd vdd wl0 wq2 wqb2 vdd 0 bitcell
Xw3 vdd vdd wl0 wq3 wqb3 vdd 0 bitcell
Xw4 vdd vdd wl0 wq4 wqb4 vdd 0 bitcell
Xw5 vdd vdd wl0 wq5 wqb5 vdd 0 bitcell
Xw6 vdd vdd wl0 wq6 wqb6 vdd 0 bitcell
Xw7 vdd vdd wl0 wq7 wqb7 vdd 0 bitcell
Xw8 vdd vdd wl0 wq8 wqb8 vdd 0 bitcell
Xw9 vdd vdd wl0 wq9 wqb9 vdd 0 bitcell
Xw10 vdd vdd wl0 wq10 wqb10 vdd 0 bitcell
Xw11 vdd vdd wl0 wq11 wqb11 vdd 0 bitcell
Xw12 vdd vdd wl0 wq12 wqb12 vdd 0 bitcell
Xw13 vdd vdd wl0 wq13 wqb13 vdd 0 bitcell
Xw14 vdd vdd wl0 wq14 wqb14 vdd 0 bitcell
Xw15 vdd vdd wl0 wq15 wqb15 vdd 0 bitcell
.ic v(cq0)=0 v(cqb0)={vdd}
.ic v(cq1)={vdd} v(cqb1)=0 v(cq2)={vdd} v(cqb2)=0 v(cq3)={vdd} v(cqb3)=0 v(cq4)={vdd} v(cqb4)=0 v(cq5)={vdd} v(cqb5)=0 v(cq6)={vdd} v(cqb6)=0 v(cq7)={vdd} v(cqb7)=0 v(cq8)={vdd} v(cqb8)=0 v(cq9)={vdd} v(cqb9)=0 v(cq10)={vdd} v(cqb10)=0 v(cq11)={vdd} v(cqb11)=0 v(cq12)={vdd} v(cqb12)=0 v(cq13)={vdd} v(cqb13)=0 v(cq14)={vdd} v(cqb14)=0 v(cq15)={vdd} v(cqb15)=0
.ic v(wq1)=0 v(wqb1)={vdd} v(wq2)=0 v(wqb2)={vdd} v(wq3)=0 v(wqb3)={vdd} v(wq4)=0 v(wqb4)={vdd} v(wq5)=0 v(wqb5)={vdd} v(wq6)=0 v(wqb6)={vdd} v(wq7)=0 v(wqb7)={vdd} v(wq8)=0 v(wqb8)={vdd} v(wq9)=0 v(wqb9)={vdd} v(wq10)=0 v(wqb10)={vdd} v(wq11)=0 v(wqb11)={vdd} v(wq12)=0 v(wqb12)={vdd} v(wq13)=0 v(wqb13)={vdd} v(wq14)=0 v(wqb14)={vdd} v(wq15)=0 v(wqb15)={vdd}

.save v(wl0) v(sae7) v(sbl) v(sblb) v(rbl) v(vdd)
.control
let delay = vector(8)
let split = vector(8)
let bad = 0
let k = 0
while k < 8
  alterparam code = $&k
  reset
  tran 5p 5n
  let half = v(vdd)[0]/2
  let twl = -1
  let tsae = -1
  meas tran twl when v(wl0)=$&half rise=1
  meas tran tsae when v(sae7)=$&half rise=1
  if twl < 0 | tsae < twl
    let bad = 1
  end
  let delay[k] = (tsae - twl)*1e12
  meas tran vs find v(sbl) at=$&tsae
  meas tran vsb find v(sblb) at=$&tsae
  let split[k] = abs(vs - vsb)*1000
  let dk = delay[k]
  let sk = split[k]
  echo "code $&k: delay_ps $&dk split_mv $&sk"
  let k = k + 1
end
let mono = 1
let k = 1
while k < 8
  if delay[k] <= delay[k-1]
    let mono = 0
  end
  let k = k + 1
end
if bad > 0
  let mono = 0
end
let span_minus = (delay[4] - delay[0])/delay[4]*100
let span_plus = (delay[7] - delay[4])/delay[4]*100
echo "span_minus_pct = $&span_minus"
echo "span_plus_pct = $&span_plus"
echo "monotonic = $&mono"
let f = delay[0]
echo "delay_code0_ps = $&f"
let f = delay[1]
echo "delay_code1_ps = $&f"
let f = delay[4]
echo "delay_code4_ps = $&f"
let f = delay[7]
echo "delay_code7_ps = $&f"
let f = split[0]
echo "split_code0_mv = $&f"
let f = split[1]
echo "split_code1_mv = $&f"
let f = split[4]
echo "split_code4_mv = $&f"
let f = split[7]
echo "split_code7_mv = $&f"
.endc
.end
