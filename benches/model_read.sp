* model_read: reads of the macro in one transient, each at its own trim code, word and margin
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bitcell.spice
.include @ROOT@/spice/timing_control.spice
.include @ROOT@/spice/replica_column.spice
.include @ROOT@/spice/issar.spice
.include @ROOT@/benches/issar_cores.ic

* As in the whole bench, the supplies ramp from a uic start with the cores
* and output latches set, and the clock runs at 50 MHz. Rows 15 and 0 of
* column 0 hold 0xFF and 0x00. The word (A0 to A3 and D0 to D7 all at its
* level), the trim code and MARGIN are DC sources that the control script
* sets 1 ns after each clock fall, in the precharge before the read.
Vdd vdd 0 pwl(0 0 5n {vdd})
Vmacro vdd vddm 0
Vbuf vbuf 0 pwl(0 0 5n {vdd})
Vclk clk_b 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vce ce_b 0 pwl(0 0 5n {vdd})
Vword word_b 0 dc 0
Vt0 trim0_b 0 dc 0
Vt1 trim1_b 0 dc 0
Vt2 trim2_b 0 dc 0
Vmg margin_b 0 dc 0

Xbclk clk_b 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
Xbce ce_b 0 0 vbuf vbuf ce sky130_fd_sc_hd__buf_2
Xbwe 0 0 0 vbuf vbuf we sky130_fd_sc_hd__buf_2
Xba0 word_b 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_2
Xba1 word_b 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_2
Xba2 word_b 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_2
Xba3 word_b 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_2
Xba4 0 0 0 vbuf vbuf a4 sky130_fd_sc_hd__buf_2
Xbd0 word_b 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_2
Xbd1 word_b 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_2
Xbd2 word_b 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_2
Xbd3 word_b 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_2
Xbd4 word_b 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_2
Xbd5 word_b 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_2
Xbd6 word_b 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_2
Xbd7 word_b 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_2
Xbt0 trim0_b 0 0 vbuf vbuf trim0 sky130_fd_sc_hd__buf_2
Xbt1 trim1_b 0 0 vbuf vbuf trim1 sky130_fd_sc_hd__buf_2
Xbt2 trim2_b 0 0 vbuf vbuf trim2 sky130_fd_sc_hd__buf_2
Xbmg margin_b 0 0 vbuf vbuf margin sky130_fd_sc_hd__buf_2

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

* Gear as in the whole bench, with KLU: on this deck it gave the same time
* points and figures as Sparse at tt and ff in about a third of the time.
* tmax 1 ns moved no split by more than 0.3 mV against 250 ps. Device bypass
* saves about a fifth and moved a split by up to 6 mV, less than halving
* reltol does (up to 9 mV), so every split here carries a few mV of solver
* error either way.
.option method=gear klu bypass=1
.control
set num_threads=1
save v(clk) v(a0) v(margin) v(trim0) v(trim1) v(trim2)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xissar.sae_7)
+ v(xissar.sbl0) v(xissar.sblb0) v(xissar.sbl1) v(xissar.sblb1) v(xissar.sbl2) v(xissar.sblb2)
+ v(xissar.sbl3) v(xissar.sblb3) v(xissar.sbl4) v(xissar.sblb4) v(xissar.sbl5) v(xissar.sblb5)
+ v(xissar.sbl6) v(xissar.sblb6) v(xissar.sbl7) v(xissar.sblb7)

* a pause 1 ns after every clock fall
@STOPS@

* Plain reads first, at the listed codes and words (1 is row 15 with D at
* 0xFF, 0 is row 0 with D at 0x00). Then, with search set, margin reads:
* a code passes when both words read right, and the search walks down from
* a passing code and up from a failing one until it holds a failing code
* next to a passing one, code 0 passing or code 7 failing. Each code reads
* 0x00 first, the word that failed alone more often, and a failed first
* word skips the second. The transient ends at the pause after the last
* read. The script's names must not be node names, since wrdata would take
* the vector for the node.
compose plain_code values @PLAIN_CODES@
compose plain_word values @PLAIN_WORDS@
let plain_count = length(plain_code)
let search = @SEARCH@
let supply_high = @VDD@
let supply_half = supply_high / 2
let read_index = 0
let read_code = plain_code[0]
let read_word = plain_word[0]
let read_margin = 0
let lowest_pass = 8
let highest_fail = -1
let started = 0
let finished = 0
while finished eq 0
  alter vt0 dc = supply_high * (read_code - 2 * floor(read_code / 2))
  alter vt1 dc = supply_high * (floor(read_code / 2) - 2 * floor(read_code / 4))
  alter vt2 dc = supply_high * floor(read_code / 4)
  alter vword dc = supply_high * read_word
  alter vmg dc = supply_high * read_margin
  if started eq 0
    let started = 1
    tran 20p @TSTOP@ 0 1n uic
  else
    resume
  end

  * Q of the read just done
  let q_last = length(time) - 1
  let q_ones = (v(q0)[q_last] gt supply_half) + (v(q1)[q_last] gt supply_half)
  let q_ones = q_ones + (v(q2)[q_last] gt supply_half) + (v(q3)[q_last] gt supply_half)
  let q_ones = q_ones + (v(q4)[q_last] gt supply_half) + (v(q5)[q_last] gt supply_half)
  let q_ones = q_ones + (v(q6)[q_last] gt supply_half) + (v(q7)[q_last] gt supply_half)
  let read_right = ((read_word eq 1) and (q_ones eq 8)) or ((read_word eq 0) and (q_ones eq 0))

  * next read
  let read_index = read_index + 1
  if read_index lt plain_count
    let read_code = plain_code[read_index]
    let read_word = plain_word[read_index]
  else
    if search eq 0
      let finished = 1
    else
      if read_margin eq 0
        * The search starts one code below where bit 0's split at SAE, on
        * the line through the first and last plain codes, reaches the
        * guess. Any start gives the same first passing code, but a failing
        * code costs one read where a passing one costs two.
        let read_margin = 1
        let read_word = 0
        let plain_difference = v(xissar.sbl0) - v(xissar.sblb0)
@PLAIN_SPLITS@
        let guess_rise = high_split - low_split
        if guess_rise gt 0
          let read_code = floor(@LOW_CODE@ + (@GUESS@ - low_split) * @CODE_SPAN@ / guess_rise + 0.999) - 1
        else
          let read_code = @LOW_CODE@
        end
        if read_code lt 0
          let read_code = 0
        end
        if read_code gt 7
          let read_code = 7
        end
      else
        if (read_right eq 1) and (read_word eq 0)
          let read_word = 1
        else
          if read_right eq 1
            let lowest_pass = read_code
            if (read_code eq 0) or (highest_fail eq (read_code - 1))
              let finished = 1
            else
              let read_code = read_code - 1
              let read_word = 0
            end
          else
            let highest_fail = read_code
            if (read_code eq 7) or (lowest_pass eq (read_code + 1))
              let finished = 1
            else
              let read_code = read_code + 1
              let read_word = 0
            end
          end
        end
      end
    end
  end
end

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
wrdata model_read.dat v(clk) v(a0) v(margin) v(trim0) v(trim1) v(trim2)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) sae sbl0 sblb0 sbl1 sblb1
+ sbl2 sblb2 sbl3 sblb3 sbl4 sblb4 sbl5 sblb5 sbl6 sblb6 sbl7 sblb7
.endc
.end
