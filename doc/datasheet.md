# ISSAR datasheet

ISSAR is a 32-word by 8-bit register-file SRAM macro for SKY130 (sky130A,
nfet_01v8 and pfet_01v8) at 1.62 to 1.98 V and -40 to 85 C. It holds a 16
by 16 array of six-transistor cells with its whole read and write
periphery. Sense-enable (SAE) is timed by a replica column whose load is
set by a 3-bit trim code. A small controller, rtl/trim_search.sv, finds the
code once in production, and the user holds it on the TRIM pins from then
on.

Every figure below names the run that made it and says whether it comes
from the schematic, from the macro with the extracted bitslice, or from the
real-number model. The runs are listed under the tables.

## Block diagram

```
 CLK CE WE MARGIN A[4:0] D[7:0]                            Q[7:0]
        |                                                   ^
 +-------------+ A[3:0] +-------------+ WL[15:0] +----------------------+
 | input_latch |------->| row_decoder |--------->| 16 x 16 bitcell_core |
 |             |--------- D, WE ---------------->| 8 x bitslice (drawn) |
 +-------------+                                  +----------------------+
        | CE WE A4 MARGIN                                   ^
 +----------------+  RWLEN   +----------------+  PRE_B WEN RSEL WSEL SAE MRG
 | timing_control |--------->| replica_column |<--- TRIM[2:0]
 |                |<-------- | 9 replica cells|
 +----------------+  RDONE   +----------------+
```

A[3:0] selects one of 16 rows and A4 one column of each pair, so bit b
uses columns 2b and 2b+1. Each bitslice holds the precharge and equaliser,
the 2:1 read and write mux, the cross-coupled write driver, the margin
couplers and a StrongARM sense amplifier with its output latch.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access; the high phase is the access, the low phase precharge |
| CE | in | 1 enables the access of this cycle |
| WE | in | 1 writes D to A, 0 reads A to Q |
| A0 to A4 | in | A0 to A3 row, A4 column |
| D0 to D7 | in | write data; on a margin read, the expected word |
| TRIM0 to TRIM2 | in | replica code, static; 0 is the shortest SAE delay |
| MARGIN | in | 1 only during the trim search: each bit reads against about 47 to 62 mV at SAE |
| Q0 to Q7 | out | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Timing

CE, WE, MARGIN, A and D are caught by input latches that are open while
precharge is on, so they must be stable before the set-up time below and
held until CLK falls. Q changes only on a read and holds its value through
writes and idle cycles. The macro was verified at a 20 ns cycle (50 MHz)
with a 50 % duty cycle; a shorter cycle has not been run.

| Parameter | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| Read access, CLK to last Q at VDD/2, at the held code (ns) | 1.522 | 2.314 | 1.156 | 1.949 | 1.949 | W, extracted slice |
| Read access, model at its held code (ns) | 1.441 | 2.221 | 1.104 | 1.853 | 1.845 | M, model |
| Set-up of CE to CLK rising (ns) | | 0.170 | 0.071 | | | S, extracted slice |
| Set-up of WE (ns) | | -0.435 | -0.244 | | | S, extracted slice |
| Set-up of A0 to A4 (ns) | | -0.542 | -0.305 | | | S, extracted slice |
| Set-up of D0 to D7 (ns) | | -0.557 | -0.303 | | | S, extracted slice |
| Hold of CE, WE, MARGIN, A, D | until CLK falls | | | | | interface rule, as the whole bench drives them; the shortest hold was not measured |
| Cycle time | 20 ns tested | | | | | W |

The set-up figures are from the circuit before the last two cuts and have
not been rerun (signoff/pending, setup_time). A
negative set-up means the input may still change shortly after CLK
rises, because A, D and WE are caught only when precharge turns off, a few
gates after the clock. The specification's limit on access is 4.5 ns at
every corner, and its stretch goal 3.0 ns at tt.

## Electrical characteristics

| Parameter | tt | ss | ff | sf | fs | Limit | Run |
|---|---|---|---|---|---|---|---|
| Split at SAE, read column's bitlines, lowest of 16 test reads (mV) | 162.1 | 237.2 | 142.7 | 290.9 | 99.8 | 80 to 250 | W, extracted slice |
| Split at SAE, read column's bitlines, highest (mV) | 179.9 | 259.9 | 156.2 | 318.4 | 108.1 | 80 to 250 (missed at ss, sf) | W, extracted slice |
| Split at SAE, sense inputs, lowest (mV) | 84.7 | 104.9 | 73.6 | 92.8 | 60.9 | 80 to 250 (missed at ff, fs) | W, extracted slice |
| Split at SAE, sense inputs, highest (mV) | 99.0 | 118.2 | 88.4 | 111.1 | 68.9 | 80 to 250 | W, extracted slice |
| Split at SAE, model at its held code (mV) | 85.4 | 106.3 | 92.2 | 77.1 | 78.6 | 80 to 250 | F, model |
| Read energy, one 8-bit read that a read follows (pJ) | 5.51 to 6.04, mean 5.80 | | | | | 4 (missed) | W, extracted slice |
| Write energy, a write that a read follows (pJ) | 4.12, 4.47 | | | | | | W, extracted slice |
| Highest bitline above VDD, whole run (mV) | 196.3 | 139.8 | 228.3 | 138.4 | 187.8 | 100 (missed) | W, extracted slice |
| Highest sense input above VDD, whole run (mV) | 166.2 | 151.7 | 172.5 | 149.3 | 159.9 | 100 (missed) | W, extracted slice |
| Standby leakage of the macro (uA) | | | 4.39 | | | 2, stretch (missed) | L, extracted slice |
| Sense amplifier offset sigma, 30 seeds (mV) | 9.28 | | | | | 15 | O, schematic |
| Cell read static noise margin (mV) | 406.5 | 379.7 | 376.7 | 331.3 | 403.7 | 150 | N, schematic |
| Search margin at the sense inputs (mV) | 55.4 | 48.7 | 62.7 | 53.4 | 47.7 | | B, extracted slice |

The corners are tt (1.80 V, 25 C), ss (1.62 V, -40 C, high resistors and
capacitors), ff (1.98 V, 85 C, low ones), sf (1.62 V, -40 C) and fs
(1.62 V, 85 C). Every split row is for the code that the search finds at
that corner's own supply and temperature, and the whole bench held codes
4, 4, 5, 6 and 3 at tt, ss, ff, sf and fs. A part of the sf or ss process
trimmed as the trim procedure below says holds a lower code, and at 1.62 V
and -40 C that code leaves the sense inputs well under the 80 mV floor
(about half of it at sf). Every bit is still read right there, but the
margin reads fail at sf. This comes from scratch runs of the macro with
the extracted slice, since no bench of the project holds that code at
those corners. The split at one node or the other at every
corner but tt, read energy, the nodes' highest points above VDD and
standby leakage miss their limits; each is recorded in doc/failures.rst
and stands open on signoff/pending. W, L, O, N, F, M and B are from the CI
run of commit 666de8a.

Read energy by block at tt, from the split-supply energy bench (E):

![read energy by block](energy_by_block.png)

Runs: W is `signoff sim signoff/issar.toml whole --corner C`, the whole
macro with the trim search and the test; F is the model's fit and search
(`signoff sim signoff/issar.toml model_fit --corner C`); M is the model bench (`signoff sim
signoff/issar.toml model --corner C`, collected by `make model-params` in
doc/model_bench.csv); S is `make setup-time`; L is the leakage bench; O is
`signoff sim signoff/issar.toml sa_offset --samples 30`; N is the snm
bench; B is `signoff run signoff/bitslice.toml`; E is `make energy`.

## Trim procedure

The replica column times SAE from cells like the array's, and the trim code
sets how much load the replica bitline carries. The search finds the
shortest code at which every bit still reads a known word against a margin,
then adds one code as a guard.

Conditions:

- when: once per part, at final test, after power-up and before the macro
  is used;
- supply and temperature: the part's nominal supply (1.80 V) at room
  temperature (25 C); the table below shows the code found there reading
  at -40 and 85 C and at 1.62 and 1.98 V on the tt process; the search
  itself has also run at each of the five corners' supply and temperature;
- clock: CLK at 50 MHz, 50 % duty cycle, with CE, WE, A, D and MARGIN
  driven by the controller on the falling edge;
- known word and rows: the controller writes 0xFF to row 15 and 0x00 to
  row 0 of column 0 (A = 15 and A = 0), the first and last rows;
- per code: a read of row 15 with D = 0xFF and a read of row 0 with
  D = 0x00, both with MARGIN high, from code 0 upward;
- pass criterion: both reads return exactly their word; the held code is
  the first passing code plus one, at most 7;
- duration: two writes, then two reads per code tried, so 2 + 2(c + 1)
  cycles for a first passing code c (12 cycles for c = 4, at most 18);
  then done rises;
- fail: if code 7 still fails, the controller holds 7 and raises fail. The
  part then has a sense amplifier or cell that cannot read with the
  margin, and it must be rejected or repaired; it must not ship on code 7;
- after the search: the user stores the held code in its own registers
  (fuses or non-volatile bits) and drives it on TRIM0 to TRIM2 at every
  power-up, with MARGIN low. The controller's user side passes CE, WE, A
  and D straight through once done is high.

Split against code at each corner, from the model, with the transistor
read at the model's held code:

![split against code](split_vs_code.png)

At the supply and temperature at which the search ran, the guard code
keeps the split between the margin plus one and plus two code steps. A
code found at one supply and temperature must still read at the others
that the part will see. `make trim-conditions` reads the macro at the tt
process's extremes (-40 and 85 C, 1.62 and 1.98 V) at the code that the
search holds at tt, now code 4 (runs of `make trim-conditions` on commit
d74d724, macro with the extracted slice, two reads of 0xFF and 0x00):

| Condition | access (ns) | lowest split at the sense inputs (mV) | mean (mV) | wrong bits |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.544 | 76.9 | 83.7 | 0 |
| tt, 1.80 V, -40 C | 1.510 | 73.1 | 79.7 | 0 |
| tt, 1.80 V, 85 C | 1.587 | 72.8 | 77.3 | 0 |
| tt, 1.62 V, 25 C | 1.907 | 66.4 | 72.6 | 0 |
| tt, 1.98 V, 25 C | 1.318 | 83.7 | 91.4 | 0 |

Every condition reads both words right with the code found at 1.80 V and
25 C, but the sense inputs' split drops to 66 to 73 mV at low supply and
at either end of the temperature range, under the specification's 80 mV.
The table covers the tt process only, one extreme at a time. At the sf and
ss corners (1.62 V, -40 C), the code found at 1.80 V and 25 C on the same
process leaves the sense inputs under the 80 mV floor (Electrical
characteristics).
At each of the five corners the search itself runs at that corner's own
supply and temperature in the whole bench.

Read access against supply, from the model, with the code searched at
each supply:

![access against supply](access_vs_supply.png)

## Monte Carlo of the search

This section, its table and the histogram are from the previous circuit,
whose wordline was cut before SAE, and its model; `make model-mc` has not
run on the refitted model of the replica-timed circuit, and the comparison
at equal margin that the trimmed macro now needs (every trimmed part's
weakest bit also at 80 mV or more) is not built yet (signoff/pending,
monte_carlo).

`make model-mc` runs the search on the model at 1,000 parts a corner, each
part searched and read at that corner's own supply and temperature, with
fixed seeds (20261 to 20265 for tt, ss, ff, sf, fs). Each part draws its eight
sense-amplifier offsets from the sigma of 30 seeds of the sa_offset bench,
its replica current from the replica_mismatch bench's spread of the replica
delay, and a read current for every cell of the array from the same
bench's spread of one cell's current. The results are in doc/model_mc.csv.

The trimmed macro is compared with the two designs that the trim replaces,
each sized so that all 5,000 parts read with at least 80 mV on their
weakest bit (split at SAE times the weakest cell's current over nominal,
less that bit's offset) at every corner: a fixed inverter chain, which
fires SAE at one delay in units of the logic path (d_rwl + d_fire + d_wl)
g(V), and an untrimmed replica, the same replica column at one code for
every part. The chain comes out at 0.639 units, set by one fs part, and the
replica at code 6, needed at ss, ff, sf and fs.

| Corner | parts holding codes 0 to 7 | trimmed access, mean and highest (ns) | chain (ns) | untrimmed replica, mean and highest (ns) | trim saves against the chain, mean and least (ns) | against the replica (ns) | weakest bit, trimmed, chain, replica (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0/0/0/0/444/556/0/0 | 1.557, 1.570 | 1.573 | 1.579, 1.587 | 0.016, 0.003 | 0.022, 0.015 | 68.4, 108.3, 116.1 |
| ss | 0/0/0/0/38/962/0/0 | 2.405, 2.419 | 2.406 | 2.432, 2.449 | 0.000, -0.013 | 0.027, 0.024 | 73.6, 85.1, 118.9 |
| ff | 0/0/0/0/0/937/63/0 | 1.174, 1.185 | 1.192 | 1.183, 1.187 | 0.018, 0.008 | 0.009, 0.000 | 67.4, 113.8, 82.5 |
| sf | 0/0/0/0/0/491/509/0 | 1.995, 2.009 | 2.014 | 2.004, 2.014 | 0.019, 0.005 | 0.009, 0.000 | 67.0, 102.3, 81.3 |
| fs | 0/0/0/11/946/43/0/0 | 1.986, 2.007 | 2.007 | 2.025, 2.043 | 0.021, -0.000 | 0.039, 0.019 | 55.9, 80.0, 95.6 |

No part fails the search, and no part holds the top code 7 (492 of 1,000
did at ff before this cut). The trim saves 0 to 21 ps on average against
the chain and 9 to 39 ps against the untrimmed replica, and at ss and fs
the chain is as fast as the slowest trimmed part. The comparison is not at
equal margin, though: the trimmed parts' own weakest bit is only 55.9 to
73.6 mV, because the search holds the split at the margin plus one to two
steps and the margin is now 35 to 46 mV, while both fixed designs are
sized to 80 mV. On this model the trim, as it stands, buys little read time
and gives less margin than a fixed design sized for the same yield.

![held code histogram](held_code_histogram.png)

## Layout

The bitslice is drawn (layout/bitslice.tcl) and signed off with DRC, LVS
and capacitance extraction (`signoff run signoff/bitslice.toml`). It is
12.0 um by 92.0 um (1,103 um2), with its four bitlines at full array
length in metal2.

![bitslice layout](bitslice_layout.png)
