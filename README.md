# ISSAR

ISSAR is a 32-word by 8-bit register-file SRAM for SKY130 (sky130A,
nfet_01v8 and pfet_01v8) at 1.62 to 1.98 V and -40 to 85 C. It contains a
16 by 16 array of six-transistor cells and its whole read and write
periphery, all as hand-written transistor netlists. Sense-enable is timed
by a replica column whose discharge is set by a 3-bit trim code, and a
small SystemVerilog controller (rtl/trim_search.sv) finds that code once,
in production, by reading a known word and its complement at each code.

```
 CLK CE WE A[4:0] D[7:0]                                  Q[7:0]
        |                                                   ^
 +-------------+ A[3:0] +-------------+ WL[15:0] +----------------------+
 | input_latch |------->| row_decoder |--------->| 16 x 16 bitcell_core |
 |             |--------- D, WE ---------------->| 8 x bitslice         |
 +-------------+                                  +----------------------+
        | CE WE A4                                          ^
 +----------------+  RWLEN   +----------------+  PRE_B WEN RSEL WSEL SAE
 | timing_control |--------->| replica_column |<--- TRIM[2:0]
 |                |<-------- | 16 replica     |
 +----------------+  RDONE   +----------------+
```

## Operation

The clock high phase is the access and the low phase is precharge. CE,
WE, A and D pass the input latches only while precharge is on and are held
through the access. CE has its own latch, open while CLK is low, so the
internal clock never gets a runt pulse. A[3:0] selects the row, and A4
selects one column of each pair, so bit b uses columns 2b and 2b+1.

On a read, precharge turns off and the replica wordlines rise ahead of the
selected row wordline. The replica cells that the code leaves on pull the
replica bitline down. When it crosses the detector threshold, RDONE sets
the SAE latch, the eight StrongARM sense amplifiers fire and every
wordline falls. Each output latch holds Q until the next read. On a write
the cross-coupled write driver drives the selected column while CLK is
high, SAE stays low and Q keeps the last read. A cycle with CE low does
nothing.

| Port | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access |
| CE | in | access enable |
| WE | in | 1 writes, 0 reads |
| A0 to A4 | in | A0 to A3 row, A4 column |
| D0 to D7 | in | write data |
| TRIM0 to TRIM2 | in | replica code, static, 0 is the shortest delay |
| Q0 to Q7 | out | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

CE, WE, A and D must be held from before CLK rises until CLK falls. The
whole bench changes them on the falling clock edge, 10 ns ahead of the
rising one. The setup bench (`make setup-time`) finds the shortest set-up
of each input group at ss and ff, from the group's last pin at VDD/2 to CLK
at VDD/2. A negative set-up means the input may still change after CLK
rises, because A, D and WE are caught only when precharge turns off, a few
gates after the clock.

| Input | Change tested | ss | ff |
|---|---|---|---|
| CE | 0 to 1 (a read must happen) and 1 to 0 (none may) | 0.142 ns | 0.071 ns |
| WE | 0 to 1 (a write must happen) and 1 to 0 (none may) | -0.284 ns | -0.180 ns |
| A0 to A4 | address 10 to 21, read after a write of 21 | -0.226 ns | -0.141 ns |
| D0 to D7 | 0x55 to 0xAA, written and read back | -0.365 ns | -0.220 ns |

Each change is bisected to 20 ps between 2 ns before CLK and 1.5 ns after
it, and the latest change must return the old data, so the bench shows
that it can tell the two apart. CE and WE give the worse of their two
tests. `make setup-time` took 6,284 s of CPU under `/usr/bin/time -v`,
about 3,600 s at ss and 2,700 s at ff.

## Trim

The replica wordline is driven from the internal clock through a copy of
the sense-enable fire path (detector, SAE latch and driver), so it leads
the row wordline by about the fire delay and the code alone sets the
bitline split at sense-enable. The code is decoded to a thermometer that
turns off groups of replica cells as it rises, leaving 16, 7, 6, 5, 4, 3,
2 and 1 cells on for codes 0 to 7.

The trim search runs once after reset at the part's supply and temperature.
It writes 0xFF to row 15 and 0x00 to row 0 of column 0, then reads both at
each code from 0 upward. It keeps the first code at which both reads match
plus one (saturating at 7) and raises done. If no code passes it holds 7
and raises fail. The code is then held on TRIM for normal use.

## Results

Every figure below comes from the schematic, from the run named in its
row (the key is under the table); each run writes its decks, logs and
spec/table.md under build/signoff/issar.sim.BENCH.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | search and test pass at tt | met: code 1 held, 16 of 16 test reads pass | W at tt |
| function | search and test pass at every corner | met at tt, ss, ff, sf and fs, code 1 held at each | W at each corner |
| read_access | at most 4.5 ns, every corner | met: worst 1.90 ns at ss; 1.33 tt, 1.04 ff, 1.62 sf, 1.71 fs | W at each corner |
| bitline_split | 80 to 250 mV, every corner | **missed at ff**: 64.8 mV; lowest 96.7 tt, 153.9 ss, 136.0 sf, 85.4 fs; highest 175.1 (sf) | W at each corner |
| read_energy | at most 4 pJ at tt | **missed**: 6.94 pJ | W at tt |
| trim_span_minus | at least 30 % at tt | met: 47.0 % | R at tt |
| trim_span_plus | at least 30 % at tt | met: 190.9 % | R at tt |
| trim_monotonic | delay rises with every code at tt | met | R at tt |
| sense_offset_sigma | sigma at most 15 mV, 30 samples | met: 6.17 tt, 6.77 ss, 6.30 ff, 6.61 sf, 6.16 fs | S at each corner |
| read_snm | at least 150 mV, every corner | met: lowest 435 mV at sf; 538 tt, 489 ss, 526 ff, 522 fs | N at each corner |
| standby_leakage (stretch) | at most 2 uA at ff | **missed**: 6.39 uA | L at ff |
| read_access_typical (stretch) | at most 3.0 ns at tt | met: 1.33 ns | W at tt |
| decoder_one_hot (the project's own) | no wrong wordline over 16 addresses | met: 0 failures | D at tt |
| model_agreement, logic_bench, logic_reset, logic_routed, logic_setup_slack, logic_hold_slack | | not built yet | |

Runs: W is `signoff sim signoff/issar.toml whole --corner C`, R `replica`,
S `sa_offset --samples 30`, N `snm`, L `leakage` and D `decoder`, each with
`--corner C`. Every missed row, and every row and part not built yet, stands
on signoff/pending with its reason; doc/failures.rst gives the cause of each
miss. The read_access, bitline_split and read_energy rows are judged here on
the schematic slice; the specification holds them with the extracted slice.
signoff/issar.toml now gives the slice its layout (see Layout), so every
deck that includes spice/bitslice.spice simulates the extraction, and the
figures above predate that.

ISSAR has no feedback amplifier and no self-biased block (the sense
amplifier is a clocked StrongARM latch and every reference is a logic
threshold), so no stability or start-up row applies.

## Layout

The bitslice is drawn by layout/bitslice.tcl, a Magic script that places
the kit's generated devices and wires them; `make layout` writes
build/layout/bitslice.gds in about 3 s. The slice is 12.0 um wide and
90.2 um tall (1082 um2). Its four bitlines run in metal2 over the 16 rows
at a 2.7 um pitch, each carrying its 16 access devices, and a VSS line
runs between the two columns and along the left edge, so that no bitline
has a neighbour of another column or slice. The cores stay schematic and
connect at the CQ and CQB ports. Below the array sit the write pass
devices, a band of metal3 lines (selects, WBL, WBLB, SBL, SBLB), the
precharge and read pass pfets, the write driver, the margin logic and the
sense amplifier. Device sizes sit in a table at the top of the script, and
the rows move with the widths.

The StrongARM is mirror-symmetric about the slice's axis. Its input pair
is placed as the four halves of spice/sense_amp.spice in ABBA order, and
its tail as two halves that LVS merges into one device. The margin block
is mirror-symmetric too. Its two couplers sit in the sense amplifier's
tier, one each side of the input quad, joined to the SBL and SBLB lines by
bars of equal length, and the kick and kickb wires follow mirrored paths
from the two NAND gates in the tier above. The D inverter sits on the axis.
MRG crosses the slice in metal3 like SAE. A coupler has its source and
drain on one net, and LVS keeps it: both couplers are matched as devices
(133 of them on each side), and the extracted netlist that the benches
simulate contains both.

`signoff run signoff/bitslice.toml` signs the slice off: the kit's KLayout
deck and Magic's full rules, LVS, capacitance extraction, and the locked
row slice_function on benches/slice.sp. The bench hangs 32 schematic cores
on the extracted slice, writes both values into rows 0 and 15 through both
column settings and reads each back, with SAE 0.55 ns after the wordline
starts and the read mux turned off as SAE rises. MRG is held low for these
reads. It also draws 3 uA from the floating BL0 for 1 ns to measure the
bitline capacitance. Its last five cycles read row 15 again, first plain
and then as search reads with D at the expected bit and MRG raised just
after PRE_B. The margin is the split on SBL and SBLB at SAE in a plain read
less that of the same read with MRG. Each pair of reads has the same
history, because the sense amplifier's recovery from the read before
moves the split at SAE by as much as 27 mV at tt.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| slice.failures (limit 0) | 0 | 0 | 0 | 0 | 0 |
| smallest bitline split at SAE, slice.split_mv (mV) | 691 | 457 | 904 | 642 | 367 |
| BL0 capacitance, slice.bitline_ff (fF) | 16.3 | 16.9 | 15.9 | 15.6 | 17.3 |
| search margin, slice.margin_mv (mV) | 76.5 | 68.7 | 85.3 | 74.6 | 65.4 |
| margin difference, SBLB less SBL (mV) | 0.5 | 0.5 | 0.4 | 0.6 | 0.3 |

![bitslice layout](doc/bitslice_layout.png)

## Building and testing

The project needs these tools on PATH: ngspice, Icarus Verilog (iverilog,
vvp), Python 3 with pytest, GNU make, git, patch, and `signoff`, the
sign-off command, which judges every row of the specification and every
planted fault. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on
signoff/pending, which lists every row not met yet and every part not
built yet.

| Command | What it does |
|---|---|
| `make whole` | the main job: the whole circuit with the trim search and the test at tt |
| `make bench BENCH=replica CORNER=tt` | one bench at one corner |
| `make test` | the project's own tests (pytest): measurement scripts and the sequencer in Icarus |
| `make check-generated` | regenerates the typed-out netlists and fails if they differ from the committed ones |
| `make setup-time` | the input set-up bench at ss and ff, outside CI (about an hour of CPU a corner) |
| `make layout` | draws the bitslice into build/layout |
| `make layout-png` | redraws doc/bitslice_layout.png from build/layout/bitslice.gds |
| `signoff run signoff/bitslice.toml` | signs off the drawn slice: DRC, LVS, extraction, slice_function at five corners and its planted fault (about 100 s) |
| `.ci/run` | CI: install, build, `signoff run` on every configuration in signoff/, `make test`, print signoff/pending |

The sa_offset bench reads a precharged, floating bitline pair with 16 cells
on it. Two of the cells discharge the two bitlines through wordline pulses
of different widths, and a bisection on the difference finds where Q flips.
The offset is the split at the sense inputs as SAE rises there. The five
corners with 30 samples each took 1,644 s of CPU under `/usr/bin/time -v
signoff sim signoff/issar.toml sa_offset --corner tt,ss,ff,sf,fs --samples
30 -j 2`, about 10 reads a sample. It also prints the time from SAE to Q at
20 mV beyond each sample's offset, worst 589 ps at tt and 786 ps at ss.

The whole bench at tt took 2,470 s of CPU time (41 minutes on one thread,
with the other four corners running beside it) under
`/usr/bin/time -v signoff sim signoff/issar.toml whole --corner tt -j 1`.
`signoff run` runs the five corners of the whole bench side by side, so CI
takes about as long as the slowest corner plus the shorter benches and the
planted faults, over the specification's aim of 30 minutes.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; row_decoder, bitslice and issar are typed out by scripts/ |
| layout/ | bitslice.tcl, the Magic script of the drawn slice |
| benches/ | ngspice decks, the whole bench's sequencer and its post-processing script |
| rtl/ | trim_search.sv |
| scripts/ | generators of the regular netlists and of benches/issar_cores.ic |
| signoff/ | issar.toml, the copy of the specification's limits, pending |
| tests/ | pytest tests, cases/ (own inputs), faults/ (planted bugs) |
| doc/ | design_review.rst, failures.rst |
