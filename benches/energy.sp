* energy: read energy by block group, two writes and four reads at 50 MHz
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/benches/issar_split.spice
.include $ROOT/benches/issar_cores.ic

.param code=3
.param ramp=1n

* one 0 V branch a block group, so each group's charge is read apart
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vlatch vdd vdd_latch 0
Vcontrol vdd vdd_control 0
Vdecoder vdd vdd_decoder 0
Vreplica vdd vdd_replica 0
Vslice vdd vdd_slice 0
Varray vdd vdd_array 0
Vbuf vbuf 0 pwl(0 0 {ramp} {vdd})

* Rising edges at 10, 30, ... 110 ns: write 0x00 to word 0, write 0xFF to
* word 5, then read words 0, 5, 0 and 5. Inputs change on the falling edges.
Vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vwe we_in 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Vd d_in 0 pwl(0 0 20n 0 20.1n {vdd})
Va a_in 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd})
Vt0 t0_in 0 {vdd*(code-2*floor(code/2))}
Vt1 t1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2_in 0 {vdd*floor(code/4)}
Xbclk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce vbuf 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe we_in 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 a_in 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 0 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 a_in 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 0 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 d_in 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 d_in 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 d_in 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 d_in 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 d_in 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 d_in 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 d_in 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 d_in 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xbt0 t0_in 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_in 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_in 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg 0 0 0 vbuf vbuf margin_pin sky130_fd_sc_hd__buf_2

Xissar clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin_pin
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd_latch vdd_control vdd_decoder vdd_replica vdd_slice vdd_array 0 issar_split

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

.save v(clk) v(q0) v(q7) i(vlatch) i(vcontrol) i(vdecoder) i(vreplica) i(vslice) i(varray)

.control
set xtrtol=7
tran 20p 131n 0 40p uic
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(q0) v(q7) i(vlatch) i(vcontrol) i(vdecoder) i(vreplica) i(vslice) i(varray)
.endc
.end
