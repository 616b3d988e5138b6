* whole: trim search, then checkerboard and inverse written and read at 50 MHz
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/issar.spice
.include $ROOT/benches/issar_cores.ic

* Supplies ramp up inside the reset phase, because the transient starts from
* the cores' and output latches' .ic with uic and no operating point. Every
* other latch is cleared while CLK is low (SAE latch, precharge, replica) or
* is open then (input and CE latches), and the first access is at 70 ns.
Vdd vdd 0 pwl(0 0 5n {vdd})
Vmacro vdd vddm 0
Vbuf vbuf 0 pwl(0 0 5n {vdd})

* bench clock and reset, made digital for the sequencer
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Vrst rst_src 0 pwl(0 0 45n 0 45.1n {vdd})
aclk [clk_src rst_src q0 q1 q2 q3 q4 q5 q6 q7] [dclk drst dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7] to_digital
.model to_digital adc_bridge in_low={vdd*0.5} in_high={vdd*0.5} rise_delay=10p fall_delay=10p

* trim search and test sequencer (Icarus); the first node of a vector is its top bit
aseq [dclk drst dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dmargin dread dword7 dword6 dword5 dword4 dword3 dword2 dword1 dword0
+ dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtrim2 dtrim1 dtrim0 dtest_read dfinished dpass ddone dfail]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/whole_sequencer"] delay=10p

aout [dclk dce dwe da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dtrim2 dtrim1 dtrim0 dmargin
+ dtest_read dfinished dpass ddone dfail]
+ [clk_b ce_b we_b a4_b a3_b a2_b a1_b a0_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b trim2_b trim1_b trim0_b margin_b
+ test_read finished pass done fail] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15

* read flag and the word the read must return, for the measure only
aword [dread dword0 dword1 dword2 dword3 dword4 dword5 dword6 dword7]
+ [read word0 word1 word2 word3 word4 word5 word6 word7] to_analog

* macro pins through kit buffers at the corner's supply
Xbclk clk_b 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce ce_b 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe we_b 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 a0_b 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 a1_b 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 a2_b 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 a3_b 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 a4_b 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 d0_b 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 d1_b 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 d2_b 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 d3_b 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 d4_b 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 d5_b 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 d6_b 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 d7_b 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xbt0 trim0_b 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 trim1_b 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 trim2_b 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg margin_b 0 0 vbuf vbuf margin sky130_fd_sc_hd__buf_2

* macro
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

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xissar.sae_7)
+ v(xissar.sbl0) v(xissar.sblb0) v(xissar.sbl1) v(xissar.sblb1) v(xissar.sbl2) v(xissar.sblb2) v(xissar.sbl3) v(xissar.sblb3) v(xissar.sbl4) v(xissar.sblb4) v(xissar.sbl5) v(xissar.sblb5) v(xissar.sbl6) v(xissar.sblb6) v(xissar.sbl7) v(xissar.sblb7)
+ v(read) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
+ v(test_read) v(finished) v(pass) v(done) v(fail) v(trim0) v(trim1) v(trim2) i(vmacro)
+ v(xissar.bl0) v(xissar.blb0) v(xissar.bl1) v(xissar.blb1) v(xissar.bl2) v(xissar.blb2) v(xissar.bl3) v(xissar.blb3) v(xissar.bl4) v(xissar.blb4) v(xissar.bl5) v(xissar.blb5) v(xissar.bl6) v(xissar.blb6) v(xissar.bl7) v(xissar.blb7)
+ v(xissar.bl8) v(xissar.blb8) v(xissar.bl9) v(xissar.blb9) v(xissar.bl10) v(xissar.blb10) v(xissar.bl11) v(xissar.blb11) v(xissar.bl12) v(xissar.blb12) v(xissar.bl13) v(xissar.blb13) v(xissar.bl14) v(xissar.blb14) v(xissar.bl15) v(xissar.blb15)
+ v(xissar.rbl) v(we) v(ce) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(xissar.wld0) v(xissar.d0_l)
+ v(xissar.wl0) v(xissar.wl1) v(xissar.wl2) v(xissar.wl3) v(xissar.wl4) v(xissar.wl5) v(xissar.wl6) v(xissar.wl7)
+ v(xissar.wl8) v(xissar.wl9) v(xissar.wl10) v(xissar.wl11) v(xissar.wl12) v(xissar.wl13) v(xissar.wl14) v(xissar.wl15)

* Gear with ngspice's default Sparse solver. KLU took about half the time at
* 25 C, but at 85 C (ff and fs) it leaves microvolt noise on the models'
* internal body nodes, which holds the step near 2 ps while the circuit is
* idle and stopped the ff run at 30 ns (time step too small); Sparse runs
* the same 4 ns at fs in 58 points (design failures, whole bench run time
* at 85 C). We leave
* trtol at the 1 that the XSPICE devices impose, because xtrtol=7 moved
* access by 2 % and the split by 4 mV, enough to turn the sign of a small
* split. The 250 ps tmax only bounds the idle stretches, since every edge is
* stepped by its truncation error. The run stops 25 ns after the test has
* finished, which takes in the last read's end at whatever code the search
* holds.
.option method=gear
.csparam half={vdd/2}
.control
set num_threads=1
stop when v(finished) > $&half
tran 20p 1200n 0 250p uic
let end_time = time[length(time) - 1] + 25n
if end_time < 1200e-9
  delete all
  stop when time > $&end_time
  resume
end
* time points and CPU time, for whole_post.py
rusage all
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
let bl0 = v(xissar.bl0)
let blb0 = v(xissar.blb0)
let bl1 = v(xissar.bl1)
let blb1 = v(xissar.blb1)
let bl2 = v(xissar.bl2)
let blb2 = v(xissar.blb2)
let bl3 = v(xissar.bl3)
let blb3 = v(xissar.blb3)
let bl4 = v(xissar.bl4)
let blb4 = v(xissar.blb4)
let bl5 = v(xissar.bl5)
let blb5 = v(xissar.blb5)
let bl6 = v(xissar.bl6)
let blb6 = v(xissar.blb6)
let bl7 = v(xissar.bl7)
let blb7 = v(xissar.blb7)
let bl8 = v(xissar.bl8)
let blb8 = v(xissar.blb8)
let bl9 = v(xissar.bl9)
let blb9 = v(xissar.blb9)
let bl10 = v(xissar.bl10)
let blb10 = v(xissar.blb10)
let bl11 = v(xissar.bl11)
let blb11 = v(xissar.blb11)
let bl12 = v(xissar.bl12)
let blb12 = v(xissar.blb12)
let bl13 = v(xissar.bl13)
let blb13 = v(xissar.blb13)
let bl14 = v(xissar.bl14)
let blb14 = v(xissar.blb14)
let bl15 = v(xissar.bl15)
let blb15 = v(xissar.blb15)
let rbl = v(xissar.rbl)
let wl0 = v(xissar.wl0)
let wl1 = v(xissar.wl1)
let wl2 = v(xissar.wl2)
let wl3 = v(xissar.wl3)
let wl4 = v(xissar.wl4)
let wl5 = v(xissar.wl5)
let wl6 = v(xissar.wl6)
let wl7 = v(xissar.wl7)
let wl8 = v(xissar.wl8)
let wl9 = v(xissar.wl9)
let wl10 = v(xissar.wl10)
let wl11 = v(xissar.wl11)
let wl12 = v(xissar.wl12)
let wl13 = v(xissar.wl13)
let wl14 = v(xissar.wl14)
let wl15 = v(xissar.wl15)
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) sae sbl0 sblb0 sbl1 sblb1 sbl2 sblb2 sbl3 sblb3 sbl4 sblb4 sbl5 sblb5 sbl6 sblb6 sbl7 sblb7
+ v(read) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
+ v(test_read) v(finished) v(pass) v(done) v(fail) v(trim0) v(trim1) v(trim2) i(vmacro)
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl v(we) v(ce) v(a0) v(a1) v(a2) v(a3) v(a4)
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
* WL0 at its driver and bit 0's D at the write driver, for the back-to-back
* write of rows 0 and 5 (benches/r3_post.py)
wrdata r3.dat v(xissar.wld0) v(xissar.d0_l)
.endc
.end
