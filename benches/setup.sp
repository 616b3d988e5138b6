* setup: shortest set-up of CE, WE, A and D before the rising clock, whole macro
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/timing_control.spice
.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/issar.spice
.include $ROOT/benches/issar_cores.ic

* Clock edges at t1 and t2, 20 ns apart. The transient starts with uic from
* the cores' states, so both supplies ramp first and the macro spends 6 ns
* precharging before any input moves.
.param t1=8n
.param t2=28n
.param ramp=1n
.csparam vdd_c={vdd}
.csparam t1_c={t1}
.csparam t2_c={t2}

Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vbuf vbuf 0 PWL(0 0 {ramp} {vdd})

* Each test sets these sources from the control block below. A0 and A2
* share one, A1 and A3 another, A4 has its own; D1, D3, D5 and D7 share
* one, D0, D2, D4 and D6 another.
Vclk clk_in 0 PWL(0 0 {t1} 0 {t1 + 100p} {vdd} {t1 + 10n} {vdd} {t1 + 10.1n} 0
+ {t2} 0 {t2 + 100p} {vdd})
Vce ce_in 0 PWL(0 0 1n 0)
Vwe we_in 0 PWL(0 0 1n 0)
Va02 a02_in 0 PWL(0 0 1n 0)
Va13 a13_in 0 PWL(0 0 1n 0)
Va4 a4_in 0 PWL(0 0 1n 0)
Vdodd dodd_in 0 PWL(0 0 1n 0)
Vdeven deven_in 0 PWL(0 0 1n 0)

* macro pins through kit buffers at the corner's supply
Xbclk clk_in 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce ce_in 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe we_in 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 a02_in 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 a13_in 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 a02_in 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 a13_in 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 a4_in 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 deven_in 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 dodd_in 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 deven_in 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 dodd_in 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 deven_in 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 dodd_in 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 deven_in 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 dodd_in 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2

* trim code 5, the highest code that the search holds over the five
* corners (the replica bench's first passing code plus one), so each read
* has its latest SAE; MARGIN stays low, as in normal use
Xbt0 vbuf 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 0 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 vbuf 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg 0 0 0 vbuf vbuf margin sky130_fd_sc_hd__buf_2

Xissar clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 issar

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

.save v(clk) v(ce) v(we) v(a0) v(a1) v(a2) v(a3) v(a4)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set num_threads=1

* Six tests, each a bisection on s, the time from the tested inputs'
* change to the clock's rising edge at the sources. A run passes when every
* Q ends at the new data after the last read. The shortest set-up is the
* time from the last tested pin to CLK, at the pins, in the shortest passing
* run. The latest change must give exactly the old data, which proves the
* test can tell the two apart. CE and WE take the worse of their two tests.
*   0, CE 0 to 1 before t1: read of address 5 (0xFF); old: no access, Q stays 0x00
*   1, WE 0 to 1 before t1: 0xFF to address 0 (0x00); read at t2
*   2, A: write 0xFF to address 21 (0x00) at t1, then read at t2 with A moving
*      from 10 to 21 (A0, A2 and A4 rise, A1 and A3 fall); old: 0x00
*   3, D: 0x55 to 0xAA before t1, written to address 0; read at t2; old: 0x55
*   4, CE 1 to 0 before t1: no access to address 5; old: a read of 0xFF
*   5, WE 1 to 0 before t1: a read of address 0, not a write of 0xFF; read at t2

* Vectors made after a tran vanish with its plot, so every vector the runs
* share is made here, before the first one.
let early = 2e-9
let late = -1.5e-9
let resolution = 20e-12
let limit = 12
let edge = 100e-12
let test = 0
let s = 0
let s_pass = 0
let s_fail = 0
let setup_pass = 0
let runs = 0
let ok = 1
let going = 1
let right = 0
let old = 0
let setup = 0
let latest = 0
let word = 0
let change = 0
let change2 = 0
let back = 0
let back2 = 0
let stop = 0
let clock_rise = 1
let v = vdd_c
let results = vector(6) * 0
let found = vector(6) * 0
let order = vector(6)
let order[0] = 0
let order[1] = 4
let order[2] = 1
let order[3] = 5
let order[4] = 2
let order[5] = 3
let step = 0

* CE's two tests, then WE's, then A and D
while step lt 6
  let test = order[step]
  let s_pass = early
  let s_fail = late
  let runs = 0
  let ok = 1
  let going = 1
  let s = early
  while going
    * sources: change at t_edge - s, the tested edge being t1 or t2
    let back = t1_c + 11e-9
    let back2 = back + edge
    if test eq 0
      let change = t1_c - s
      let change2 = change + edge
      let stop = t1_c + 4e-9
      let clock_rise = 1
      alter @vce[pwl] = [ 0 0 $&change 0 $&change2 $&v ]
      alter @vwe[pwl] = [ 0 0 1e-9 0 ]
      alter @va02[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @va13[pwl] = [ 0 0 1e-9 0 ]
      alter @va4[pwl] = [ 0 0 1e-9 0 ]
      alter @vdodd[pwl] = [ 0 0 1e-9 0 ]
      alter @vdeven[pwl] = [ 0 0 1e-9 0 ]
      let right = 255
      let old = 0
    end
    if test eq 1
      let change = t1_c - s
      let change2 = change + edge
      let stop = t2_c + 4e-9
      let clock_rise = 1
      alter @vce[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vwe[pwl] = [ 0 0 $&change 0 $&change2 $&v $&back $&v $&back2 0 ]
      alter @va02[pwl] = [ 0 0 1e-9 0 ]
      alter @va13[pwl] = [ 0 0 1e-9 0 ]
      alter @va4[pwl] = [ 0 0 1e-9 0 ]
      alter @vdodd[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vdeven[pwl] = [ 0 $&v 1e-9 $&v ]
      let right = 255
      let old = 0
    end
    if test eq 2
      let change = t2_c - s
      let change2 = change + edge
      let stop = t2_c + 4e-9
      let clock_rise = 2
      alter @vce[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vwe[pwl] = [ 0 $&v $&back $&v $&back2 0 ]
      alter @va02[pwl] = [ 0 $&v $&back $&v $&back2 0 $&change 0 $&change2 $&v ]
      alter @va13[pwl] = [ 0 0 $&back 0 $&back2 $&v $&change $&v $&change2 0 ]
      alter @va4[pwl] = [ 0 $&v $&back $&v $&back2 0 $&change 0 $&change2 $&v ]
      alter @vdodd[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vdeven[pwl] = [ 0 $&v 1e-9 $&v ]
      let right = 255
      let old = 0
    end
    if test eq 3
      let change = t1_c - s
      let change2 = change + edge
      let stop = t2_c + 4e-9
      let clock_rise = 1
      alter @vce[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vwe[pwl] = [ 0 $&v $&back $&v $&back2 0 ]
      alter @va02[pwl] = [ 0 0 1e-9 0 ]
      alter @va13[pwl] = [ 0 0 1e-9 0 ]
      alter @va4[pwl] = [ 0 0 1e-9 0 ]
      alter @vdodd[pwl] = [ 0 0 $&change 0 $&change2 $&v ]
      alter @vdeven[pwl] = [ 0 $&v $&change $&v $&change2 0 ]
      let right = 170
      let old = 85
    end
    if test eq 4
      let change = t1_c - s
      let change2 = change + edge
      let stop = t1_c + 4e-9
      let clock_rise = 1
      alter @vce[pwl] = [ 0 $&v $&change $&v $&change2 0 ]
      alter @vwe[pwl] = [ 0 0 1e-9 0 ]
      alter @va02[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @va13[pwl] = [ 0 0 1e-9 0 ]
      alter @va4[pwl] = [ 0 0 1e-9 0 ]
      alter @vdodd[pwl] = [ 0 0 1e-9 0 ]
      alter @vdeven[pwl] = [ 0 0 1e-9 0 ]
      let right = 0
      let old = 255
    end
    if test eq 5
      let change = t1_c - s
      let change2 = change + edge
      let stop = t2_c + 4e-9
      let clock_rise = 1
      alter @vce[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vwe[pwl] = [ 0 $&v $&change $&v $&change2 0 ]
      alter @va02[pwl] = [ 0 0 1e-9 0 ]
      alter @va13[pwl] = [ 0 0 1e-9 0 ]
      alter @va4[pwl] = [ 0 0 1e-9 0 ]
      alter @vdodd[pwl] = [ 0 $&v 1e-9 $&v ]
      alter @vdeven[pwl] = [ 0 $&v 1e-9 $&v ]
      let right = 0
      let old = 255
    end

    tran 20p $&stop 0 50p uic
    let runs = runs + 1
    let half = vdd_c / 2

    * the word read, Q7 first
    let last = length(v(q0)) - 1
    let word = 0
    let word = 2 * word + (v(q7)[last] gt half)
    let word = 2 * word + (v(q6)[last] gt half)
    let word = 2 * word + (v(q5)[last] gt half)
    let word = 2 * word + (v(q4)[last] gt half)
    let word = 2 * word + (v(q3)[last] gt half)
    let word = 2 * word + (v(q2)[last] gt half)
    let word = 2 * word + (v(q1)[last] gt half)
    let word = 2 * word + (v(q0)[last] gt half)

    * set-up at the pins: CLK against the last tested pin to move
    meas tran tclk when v(clk)=$&half rise=$&clock_rise > /dev/null
    if test eq 0
      meas tran tpin when v(ce)=$&half rise=1 > /dev/null
      let latest = tpin
    end
    if test eq 1
      meas tran tpin when v(we)=$&half rise=1 > /dev/null
      let latest = tpin
    end
    if test eq 4
      meas tran tpin when v(ce)=$&half cross=LAST > /dev/null
      let latest = tpin
    end
    if test eq 5
      meas tran tpin when v(we)=$&half cross=LAST > /dev/null
      let latest = tpin
    end
    if test eq 2
      meas tran tpin0 when v(a0)=$&half cross=LAST > /dev/null
      meas tran tpin1 when v(a1)=$&half cross=LAST > /dev/null
      meas tran tpin2 when v(a2)=$&half cross=LAST > /dev/null
      meas tran tpin3 when v(a3)=$&half cross=LAST > /dev/null
      meas tran tpin4 when v(a4)=$&half cross=LAST > /dev/null
      let latest = tpin0
      if tpin1 gt latest
        let latest = tpin1
      end
      if tpin2 gt latest
        let latest = tpin2
      end
      if tpin3 gt latest
        let latest = tpin3
      end
      if tpin4 gt latest
        let latest = tpin4
      end
    end
    if test eq 3
      meas tran tpin0 when v(d0)=$&half cross=LAST > /dev/null
      meas tran tpin1 when v(d1)=$&half cross=LAST > /dev/null
      meas tran tpin2 when v(d2)=$&half cross=LAST > /dev/null
      meas tran tpin3 when v(d3)=$&half cross=LAST > /dev/null
      meas tran tpin4 when v(d4)=$&half cross=LAST > /dev/null
      meas tran tpin5 when v(d5)=$&half cross=LAST > /dev/null
      meas tran tpin6 when v(d6)=$&half cross=LAST > /dev/null
      meas tran tpin7 when v(d7)=$&half cross=LAST > /dev/null
      let latest = tpin0
      if tpin1 gt latest
        let latest = tpin1
      end
      if tpin2 gt latest
        let latest = tpin2
      end
      if tpin3 gt latest
        let latest = tpin3
      end
      if tpin4 gt latest
        let latest = tpin4
      end
      if tpin5 gt latest
        let latest = tpin5
      end
      if tpin6 gt latest
        let latest = tpin6
      end
      if tpin7 gt latest
        let latest = tpin7
      end
    end
    let setup = tclk - latest
    echo "test $&test run $&runs: s $&s s, at the pins $&setup s, word $&word"

    * the two ends first, then halve
    if runs eq 1
      let ok = word eq right
      let setup_pass = setup
      let s = late
    else
      if runs eq 2
        let ok = word eq old
      else
        if word eq right
          let s_pass = s
          let setup_pass = setup
        else
          let s_fail = s
        end
      end
      let s = (s_pass + s_fail) / 2
    end
    let going = ok and ((s_pass - s_fail) gt resolution) and (runs lt limit)
  end

  let results[test] = setup_pass * 1e9
  let found[test] = ok and ((s_pass - s_fail) le resolution)
  if found[test]
    echo "test $&test: shortest set-up at the pins $&setup_pass s after $&runs runs"
  else
    echo "test $&test: no set-up found; the early run must read $&right and the late one $&old"
  end
  let step = step + 1
end

if found[0] and found[4]
  let setup_ns = results[0]
  if results[4] gt setup_ns
    let setup_ns = results[4]
  end
  echo "setup_ce_ns = $&setup_ns"
end
if found[1] and found[5]
  let setup_ns = results[1]
  if results[5] gt setup_ns
    let setup_ns = results[5]
  end
  echo "setup_we_ns = $&setup_ns"
end
if found[2]
  let setup_ns = results[2]
  echo "setup_addr_ns = $&setup_ns"
end
if found[3]
  let setup_ns = results[3]
  echo "setup_data_ns = $&setup_ns"
end
.endc
.end
