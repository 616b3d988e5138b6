* leakage: whole macro idle, clock low and CE low, every core set to the checkerboard
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/issar.spice
.include $ROOT/benches/issar_cores.ic

Vdd vdd 0 {vdd}
Vmacro vdd vddm 0
Vbuf vbuf 0 {vdd}

* idle pins through kit buffers
Xbclk 0 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce 0 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe 0 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 0 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 0 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 0 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 0 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 0 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 0 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 0 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 0 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 0 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 0 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 0 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 0 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xbt0 0 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 0 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 0 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg 0 0 0 vbuf vbuf margin_pin sky130_fd_sc_hd__buf_2

Xissar clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin_pin
+ q0 q1 q2 q3 q4 q5 q6 q7 vddm 0 issar
Xqload0 q0 0 0 vbuf vbuf qn0 sky130_fd_sc_hd__inv_1
Xqload1 q1 0 0 vbuf vbuf qn1 sky130_fd_sc_hd__inv_1
Xqload2 q2 0 0 vbuf vbuf qn2 sky130_fd_sc_hd__inv_1
Xqload3 q3 0 0 vbuf vbuf qn3 sky130_fd_sc_hd__inv_1
Xqload4 q4 0 0 vbuf vbuf qn4 sky130_fd_sc_hd__inv_1
Xqload5 q5 0 0 vbuf vbuf qn5 sky130_fd_sc_hd__inv_1
Xqload6 q6 0 0 vbuf vbuf qn6 sky130_fd_sc_hd__inv_1
Xqload7 q7 0 0 vbuf vbuf qn7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 100p 60n 0 1n

* The idle current is averaged once the .ic release has settled.
meas tran standby_a avg i(vmacro) from=40n to=60n
let standby_ua = standby_a*1e6
echo "standby_ua = $&standby_ua"

* smallest core margin at the end of the window
let last = length(time) - 1
let smallest = 10
let r = 0
while r < 16
  let k = 0
  while k < 16
    set rr = $&r
    set kk = $&k
    let margin = abs(v(xissar.q{$rr}_{$kk})[last] - v(xissar.qb{$rr}_{$kk})[last])
    if margin < smallest
      let smallest = margin
    end
    let k = k + 1
  end
  let r = r + 1
end
let core_margin_mv = smallest*1000
echo "core_margin_mv = $&core_margin_mv"
.endc
.end
