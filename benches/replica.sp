* replica: sense-enable delay and bitline split over the eight trim codes
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice

.param code=0
.param search_margin=1
Vdd vdd 0 pwl(0 0 1n {vdd})
Vbuf vbuf 0 pwl(0 0 1n {vdd})

* Two reads a code and margin setting, 6 ns cycles: row 0 (a 0 on BL) at 3 ns, then row 1 (a 1 on
* BL) at 9 ns. A0 changes on the falling edge, as the controller launches it.
Vclk clk_in 0 pulse(0 {vdd} 3n 100p 100p 2.9n 6n)
Va0 a0_in 0 pwl(0 0 6n 0 6.1n {vdd})
Xbclk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce vbuf 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe 0 0 0 vbuf vbuf we_l sky130_fd_sc_hd__buf_2
Vmg mg_in 0 {vdd*search_margin}
Xbmg mg_in 0 0 vbuf vbuf margin_l sky130_fd_sc_hd__buf_2
* D carries the expected bit, as the search drives it on its reads
Xbd a0_in 0 0 vbuf vbuf d sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4_l sky130_fd_sc_hd__buf_2
Xba0 a0_in 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 0 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 0 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 0 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Vt0 t0_in 0 {vdd*(code-2*floor(code/2))}
Vt1 t1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_in 0 {vdd*floor(code/4)}
Xbt0 t0_in 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_in 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_in 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2

* control, decoder and replica
Xtc clk ce we_l a4_l margin_l rdone pre_b latch_g latch_gb wlen rwlen sae wen rsel0_b rsel1_b wsel0 wsel1 mrg vdd 0 timing_control
Xdec a0 a1 a2 a3 wlen rdone wld0 wld1 wld2 wld3 wld4 wld5 wld6 wld7 wld8 wld9 wld10 wld11 wld12 wld13 wld14 wld15 vdd 0 row_decoder
Xrep rwlen pre_b trim0 trim1 trim2 rbl rdone vdd 0 replica_column

* estimated wires, as placed in the top level (spice/issar.spice)
Rwl0 wld0 wl0 100
Cwl0a wld0 0 5f
Cwl0b wl0 0 5f
Rwl1 wld1 wl1 100
Cwl1a wld1 0 5f
Cwl1b wl1 0 5f
Crbl rbl 0 9f
Cbl bl 0 9f
Cblb blb 0 9f
Cwlen wlen 0 10f

* PRE_B, SAE and RSEL0_B wires across the eight slices, with their loads; idle
* columns sit on precharged bitlines, so only their gates load the wires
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

Rmg0 mrg mg0 25
Cmg0 mg0 0 2f
Rmg1 mg0 mg1 25
Cmg1 mg1 0 2f
Rmg2 mg1 mg2 25
Cmg2 mg2 0 2f
Rmg3 mg2 mg3 25
Cmg3 mg3 0 2f
Rmg4 mg3 mg4 25
Cmg4 mg4 0 2f
Rmg5 mg4 mg5 25
Cmg5 mg5 0 2f
Rmg6 mg5 mg6 25
Cmg6 mg6 0 2f
Rmg7 mg6 mg7 25
Cmg7 mg7 0 2f
Xmgl0 0 mg0 vdd vdd vdd 0 margin
Xmgl1 0 mg1 vdd vdd vdd 0 margin
Xmgl2 0 mg2 vdd vdd vdd 0 margin
Xmgl3 0 mg3 vdd vdd vdd 0 margin
Xmgl4 0 mg4 vdd vdd vdd 0 margin
Xmgl5 0 mg5 vdd vdd vdd 0 margin
Xmgl6 0 mg6 vdd vdd vdd 0 margin
Xmg d mg7 sbl sblb vdd 0 margin

Rrs0 rsel0_b rs0 25
Crs0 rs0 0 2f
Rrs1 rs0 rs1 25
Crs1 rs1 0 2f
Rrs2 rs1 rs2 25
Crs2 rs2 0 2f
Rrs3 rs2 rs3 25
Crs3 rs3 0 2f
Rrs4 rs3 rs4 25
Crs4 rs4 0 2f
Rrs5 rs4 rs5 25
Crs5 rs5 0 2f
Rrs6 rs5 rs6 25
Crs6 rs6 0 2f
Rrs7 rs6 rs7 25
Crs7 rs7 0 2f
Xml0 vdd vdd vdd vdd vdd vdd vdd vdd rs0 vdd 0 0 pre_b vdd 0 column_mux
Xml1 vdd vdd vdd vdd vdd vdd vdd vdd rs1 vdd 0 0 pre_b vdd 0 column_mux
Xml2 vdd vdd vdd vdd vdd vdd vdd vdd rs2 vdd 0 0 pre_b vdd 0 column_mux
Xml3 vdd vdd vdd vdd vdd vdd vdd vdd rs3 vdd 0 0 pre_b vdd 0 column_mux
Xml4 vdd vdd vdd vdd vdd vdd vdd vdd rs4 vdd 0 0 pre_b vdd 0 column_mux
Xml5 vdd vdd vdd vdd vdd vdd vdd vdd rs5 vdd 0 0 pre_b vdd 0 column_mux
Xml6 vdd vdd vdd vdd vdd vdd vdd vdd rs6 vdd 0 0 pre_b vdd 0 column_mux

* copy of a row bitline pair: row 0 holds a 0 on BL, row 1 a 1
Xpre bl blb pre7 vdd 0 precharge
Xmux bl blb vdd vdd sbl sblb wbl wblb rs7 rsel1_b wsel0 wsel1 pre_b vdd 0 column_mux
Xwd 0 wen wbl wblb vdd 0 write_driver
Xc0 bl blb wl0 cq0 cqb0 vdd 0 bitcell
Xc1 bl blb wl1 cq1 cqb1 vdd 0 bitcell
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

* the other 15 cells of rows 0 and 1, on precharged bitlines
Xr0c1 vdd vdd wl0 r0q1 r0qb1 vdd 0 bitcell
Xr0c2 vdd vdd wl0 r0q2 r0qb2 vdd 0 bitcell
Xr0c3 vdd vdd wl0 r0q3 r0qb3 vdd 0 bitcell
Xr0c4 vdd vdd wl0 r0q4 r0qb4 vdd 0 bitcell
Xr0c5 vdd vdd wl0 r0q5 r0qb5 vdd 0 bitcell
Xr0c6 vdd vdd wl0 r0q6 r0qb6 vdd 0 bitcell
Xr0c7 vdd vdd wl0 r0q7 r0qb7 vdd 0 bitcell
Xr0c8 vdd vdd wl0 r0q8 r0qb8 vdd 0 bitcell
Xr0c9 vdd vdd wl0 r0q9 r0qb9 vdd 0 bitcell
Xr0c10 vdd vdd wl0 r0q10 r0qb10 vdd 0 bitcell
Xr0c11 vdd vdd wl0 r0q11 r0qb11 vdd 0 bitcell
Xr0c12 vdd vdd wl0 r0q12 r0qb12 vdd 0 bitcell
Xr0c13 vdd vdd wl0 r0q13 r0qb13 vdd 0 bitcell
Xr0c14 vdd vdd wl0 r0q14 r0qb14 vdd 0 bitcell
Xr0c15 vdd vdd wl0 r0q15 r0qb15 vdd 0 bitcell
Xr1c1 vdd vdd wl1 r1q1 r1qb1 vdd 0 bitcell
Xr1c2 vdd vdd wl1 r1q2 r1qb2 vdd 0 bitcell
Xr1c3 vdd vdd wl1 r1q3 r1qb3 vdd 0 bitcell
Xr1c4 vdd vdd wl1 r1q4 r1qb4 vdd 0 bitcell
Xr1c5 vdd vdd wl1 r1q5 r1qb5 vdd 0 bitcell
Xr1c6 vdd vdd wl1 r1q6 r1qb6 vdd 0 bitcell
Xr1c7 vdd vdd wl1 r1q7 r1qb7 vdd 0 bitcell
Xr1c8 vdd vdd wl1 r1q8 r1qb8 vdd 0 bitcell
Xr1c9 vdd vdd wl1 r1q9 r1qb9 vdd 0 bitcell
Xr1c10 vdd vdd wl1 r1q10 r1qb10 vdd 0 bitcell
Xr1c11 vdd vdd wl1 r1q11 r1qb11 vdd 0 bitcell
Xr1c12 vdd vdd wl1 r1q12 r1qb12 vdd 0 bitcell
Xr1c13 vdd vdd wl1 r1q13 r1qb13 vdd 0 bitcell
Xr1c14 vdd vdd wl1 r1q14 r1qb14 vdd 0 bitcell
Xr1c15 vdd vdd wl1 r1q15 r1qb15 vdd 0 bitcell

* Start states: the transient starts from these with uic while the supplies
* ramp, and the clock stays low until every latch has settled.
.ic v(cq0)=0 v(cqb0)={vdd} v(cq1)={vdd} v(cqb1)=0
.ic v(cq2)=0 v(cqb2)={vdd} v(cq3)={vdd} v(cqb3)=0 v(cq4)=0 v(cqb4)={vdd} v(cq5)={vdd} v(cqb5)=0
.ic v(cq6)=0 v(cqb6)={vdd} v(cq7)={vdd} v(cqb7)=0 v(cq8)=0 v(cqb8)={vdd} v(cq9)={vdd} v(cqb9)=0
.ic v(cq10)=0 v(cqb10)={vdd} v(cq11)={vdd} v(cqb11)=0 v(cq12)=0 v(cqb12)={vdd} v(cq13)={vdd} v(cqb13)=0
.ic v(cq14)=0 v(cqb14)={vdd} v(cq15)={vdd} v(cqb15)=0
.ic v(r0q1)=0 v(r0qb1)={vdd} v(r0q2)=0 v(r0qb2)={vdd} v(r0q3)=0 v(r0qb3)={vdd} v(r0q4)=0 v(r0qb4)={vdd}
.ic v(r0q5)=0 v(r0qb5)={vdd} v(r0q6)=0 v(r0qb6)={vdd} v(r0q7)=0 v(r0qb7)={vdd} v(r0q8)=0 v(r0qb8)={vdd}
.ic v(r0q9)=0 v(r0qb9)={vdd} v(r0q10)=0 v(r0qb10)={vdd} v(r0q11)=0 v(r0qb11)={vdd} v(r0q12)=0 v(r0qb12)={vdd}
.ic v(r0q13)=0 v(r0qb13)={vdd} v(r0q14)=0 v(r0qb14)={vdd} v(r0q15)=0 v(r0qb15)={vdd}
.ic v(r1q1)={vdd} v(r1qb1)=0 v(r1q2)={vdd} v(r1qb2)=0 v(r1q3)={vdd} v(r1qb3)=0 v(r1q4)={vdd} v(r1qb4)=0
.ic v(r1q5)={vdd} v(r1qb5)=0 v(r1q6)={vdd} v(r1qb6)=0 v(r1q7)={vdd} v(r1qb7)=0 v(r1q8)={vdd} v(r1qb8)=0
.ic v(r1q9)={vdd} v(r1qb9)=0 v(r1q10)={vdd} v(r1qb10)=0 v(r1q11)={vdd} v(r1qb11)=0 v(r1q12)={vdd} v(r1qb12)=0
.ic v(r1q13)={vdd} v(r1qb13)=0 v(r1q14)={vdd} v(r1qb14)=0 v(r1q15)={vdd} v(r1qb15)=0
.ic v(xsa7.l)={vdd} v(xsa7.lb)=0

.save v(clk) v(wl0) v(wl1) v(xrep.rwl) v(rbl) v(sae7) v(bl) v(blb) v(sbl) v(sblb) v(q7)
.control
set xtrtol=7

* every code as a plain read, then as a search read with the margin asserted
let m = 0
while m < 2
  alterparam search_margin = $&m
  let k = 0
  while k < 8
    alterparam code = $&k
    reset
    tran 2p 12n 0 10p uic
    set wr_singlescale
    set wr_vecnames
    set mm = $&m
    set kk = $&k
    set file = replica_m{$mm}_code{$kk}.dat
    wrdata $file v(clk) v(wl0) v(wl1) v(xrep.rwl) v(rbl) v(sae7) v(bl) v(blb) v(sbl) v(sblb) v(q7)
    let k = k + 1
  end
  let m = m + 1
end
.endc
.end
