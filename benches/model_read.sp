* model_read: two reads of the macro at one trim code, for the model's access time
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bitcell.spice
.include @ROOT@/spice/timing_control.spice
.include @ROOT@/spice/replica_column.spice
.include @ROOT@/spice/issar.spice
.include @ROOT@/benches/issar_cores.ic

* As in the whole bench, the supplies ramp from a uic start with the cores
* and output latches set, and the inputs change on the clock's fall. Rows 15
* and 0 of column 0 hold 0xFF and 0x00 and are read in that order, so every
* Q, which starts low, toggles in both reads.
.param code=@CODE@
Vdd vdd 0 pwl(0 0 5n {vdd})
Vmacro vdd vddm 0
Vbuf vbuf 0 pwl(0 0 5n {vdd})
Vclk clk_b 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrow row_b 0 PWL(0 0 5n {vdd} 20.05n {vdd} 20.15n 0)
Vce ce_b 0 pwl(0 0 5n {vdd})
Vt0 trim0_b 0 {vdd * (code - 2 * floor(code / 2))}
Vt1 trim1_b 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 trim2_b 0 {vdd * floor(code / 4)}

Xbclk clk_b 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce ce_b 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe 0 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 row_b 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 row_b 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 row_b 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 row_b 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 0 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 0 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 0 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 0 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 0 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 0 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 0 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 0 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xbt0 trim0_b 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 trim1_b 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 trim2_b 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg 0 0 0 vbuf vbuf margin sky130_fd_sc_hd__buf_2

Xissar clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin
+ q0 q1 q2 q3 q4 q5 q6 q7 vddm 0 issar

* each Q drives a kit inverter and 10 fF of wire
Xqload0 q0 0 0 vbuf vbuf qn0 sky130_fd_sc_hd__inv_1
Cq0 q0 0 10f
Xqload1 q1 0 0 vbuf vbuf qn1 sky130_fd_sc_hd__inv_1
Cq1 q1 0 10f
Xqload2 q2 0 0 vbuf vbuf qn2 sky130_fd_sc_hd__inv_1
Cq2 q2 0 10f
Xqload3 q3 0 0 vbuf vbuf qn3 sky130_fd_sc_hd__inv_1
Cq3 q3 0 10f
Xqload4 q4 0 0 vbuf vbuf qn4 sky130_fd_sc_hd__inv_1
Cq4 q4 0 10f
Xqload5 q5 0 0 vbuf vbuf qn5 sky130_fd_sc_hd__inv_1
Cq5 q5 0 10f
Xqload6 q6 0 0 vbuf vbuf qn6 sky130_fd_sc_hd__inv_1
Cq6 q6 0 10f
Xqload7 q7 0 0 vbuf vbuf qn7 sky130_fd_sc_hd__inv_1
Cq7 q7 0 10f

* same solver settings as the whole bench
.option method=gear
.control
set num_threads=1
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xissar.sae_7)
+ v(xissar.sbl0) v(xissar.sblb0) v(xissar.sbl1) v(xissar.sblb1) v(xissar.sbl2) v(xissar.sblb2)
+ v(xissar.sbl3) v(xissar.sblb3) v(xissar.sbl4) v(xissar.sblb4) v(xissar.sbl5) v(xissar.sblb5)
+ v(xissar.sbl6) v(xissar.sblb6) v(xissar.sbl7) v(xissar.sblb7)
tran 20p 40n 0 250p uic
let sae = v(xissar.sae_7)
let sbl0 = v(xissar.sbl0)
let sblb0 = v(xissar.sblb0)
let sbl1 = v(xissar.sbl1)
let sblb1 = v(xissar.sblb1)
let sbl2 = v(xissar.sbl2)
let sblb2 = v(xissar.sblb2)
let sbl3 = v(xissar.sbl3)
let sblb3 = v(xissar.sblb3)
let sbl4 = v(xissar.sbl4)
let sblb4 = v(xissar.sblb4)
let sbl5 = v(xissar.sbl5)
let sblb5 = v(xissar.sblb5)
let sbl6 = v(xissar.sbl6)
let sblb6 = v(xissar.sblb6)
let sbl7 = v(xissar.sbl7)
let sblb7 = v(xissar.sblb7)
set wr_singlescale
set wr_vecnames
wrdata model_read.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) sae sbl0 sblb0 sbl1 sblb1
+ sbl2 sblb2 sbl3 sblb3 sbl4 sblb4 sbl5 sblb5 sbl6 sblb6 sbl7 sblb7
.endc
.end
