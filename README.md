# ISSAR

ISSAR is a 32-word by 8-bit register-file SRAM for SKY130 (sky130A,
nfet_01v8 and pfet_01v8) at 1.62 to 1.98 V and -40 to 85 C. It contains a
16 by 16 array of six-transistor cells and its whole read and write
periphery, all as hand-written transistor netlists. Sense-enable is timed
by a replica column whose load is set by a 3-bit trim code, and a small
SystemVerilog controller (rtl/trim_search.sv) finds that code once, in
production, by reading a known word and its complement at each code with a
known margin against the expected data. The datasheet, with the trim
procedure, is doc/datasheet.md.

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

## Operation

The clock high phase is the access and the low phase is precharge. CE,
WE, MARGIN, A and D pass the input latches only while precharge is on and
are held through the access. CE has its own latch, open while CLK is low,
so the internal clock never gets a runt pulse. A[3:0] selects the row, and
A4 selects one column of each pair, so bit b uses columns 2b and 2b+1.

On a read, precharge turns off and the replica wordline rises ahead of the
selected row wordline. WLEN opens the upper predecode lines, so the row
wordline rises through its upper line and row NAND2. Nine replica cells
pull the replica bitline down. When it crosses the detector threshold,
RDONE fires SAE through a NAND2 with the internal clock and three
inverters, drops the replica wordline in one gate and clamps the replica
bitline, which keeps RDONE high for the rest of the access. Two inverters
later RDONE raises CUT, which pulls the lower predecode lines down, so the
row wordline falls a few gates after SAE rises. CUT also waits for ARMED,
a half-scale dummy upper line that rises with the addressed upper line, and
the cut reaches the wordline five gates after ARMED while the wordline is
two gates behind it, so the wordline is at VDD before any cut acts. The
read selects turn the read mux off as SAE crosses VDD/2, so the latch
decides on the split at SAE, the eight StrongARM sense amplifiers fire,
and each output latch holds Q until the next read. Two small pfets on
PRE_B hold the sense inputs at VDD through precharge, so a write, which
turns the read mux off in precharge, leaves them at VDD. On a write the
cross-coupled write driver drives the selected column while CLK is high,
SAE stays low and Q keeps the last read. A cycle with CE low does nothing.

| Port | Direction | Function |
|---|---|---|
| CLK | in | rising edge starts an access |
| CE | in | access enable |
| WE | in | 1 writes, 0 reads |
| A0 to A4 | in | A0 to A3 row, A4 column |
| D0 to D7 | in | write data; on a margin read, the expected word |
| TRIM0 to TRIM2 | in | replica code, static, 0 is the shortest delay |
| MARGIN | in | 1 on the trim search's reads: each bit reads against about 47 to 60 mV at SAE |
| Q0 to Q7 | out | read data, held until the next read |
| VDD, VSS | supply | 1.62 to 1.98 V |

CE, WE, MARGIN, A and D must be held from before CLK rises until CLK
falls. The whole bench changes them on the falling clock edge, 10 ns ahead
of the rising one. The setup bench (`make setup-time`, or `signoff sim -j 1
benches/offline.toml setup --corner C`) finds the shortest set-up of each
input group at ss and ff, from the group's last pin at VDD/2 to CLK at
VDD/2, on the macro with the extracted slice and trim code 5. A negative
set-up means the input may still change after CLK rises, because A, D and
WE are caught only when precharge turns off, a few gates after the clock.
The table is from the circuit before the last two cuts and has not been
rerun on this one (signoff/pending, setup_time); precharge now also waits
for SAE to fall and PRE_B rises faster, so A, D and WE are caught at a
slightly different time than these figures assume.

| Input | Change tested | ss | ff |
|---|---|---|---|
| CE | 0 to 1 (a read must happen) and 1 to 0 (none may) | 0.170 ns | 0.071 ns |
| WE | 0 to 1 (a write must happen) and 1 to 0 (none may) | -0.435 ns | -0.244 ns |
| A0 to A4 | address 10 to 21, read after a write of 21 | -0.542 ns | -0.305 ns |
| D0 to D7 | 0x55 to 0xAA, written and read back | -0.557 ns | -0.303 ns |

The runs took 2,737 s (ss) and 2,597 s (ff) of CPU.

## Trim

The replica wordline is driven from the internal clock, and the row
wordline's enable WLEN goes through a gate-for-gate copy of the fire path
(detector, fire NAND2, sael, sae1 and SAE driver, the last three at a third
of the width for WLEN's lighter load); the row wordline's own path through
the upper predecode line and the row NAND2 is two gates longer than the
replica's. The replica bitline carries nine cells, the seven dummy drains
of its column and a wire equal to the extracted bitline's. TRIM0, TRIM1
and TRIM2 add one, two and four loads of about two thirds of a row bitline
to it (MIM capacitors grounded at their bottom plate by an nfet when the
bit is set, tied to the replica bitline when it is clear), so every code
adds about the same delay, 20 ps at tt. The detector is skewed to trip
near 1.1 V at 1.8 V, and RDONE drops the replica wordline in one gate and
clamps the replica bitline to VSS for the rest of the access.

The trim search runs once after reset at the part's supply and
temperature. It writes 0xFF to row 15 and 0x00 to row 0 of column 0, then
reads both at each code from 0 upward with MARGIN asserted and D carrying
the expected word. In each slice the margin block then pushes the sense
input that should stay high down by about 47 to 62 mV, and the read mux
turns off as SAE crosses VDD/2, so a read passes only if the sense inputs
have developed more than that by SAE. The search keeps the first code at
which both reads match plus one (saturating at 7) and raises done. If no
code passes it holds 7 and raises fail. The code is then held on TRIM, and
MARGIN stays low, for normal use.

The replica bench (`signoff sim -j 1 signoff/issar.toml replica --corner C`,
the replica column, the row decoder and the timing control with schematic
slice parts on each side) prints each code's plain split at SAE, signed by
the data, at the sense inputs and at the bitline ports, the split of the
search's margin reads at SAE, and the row wordline's far-end peak and its
fall through 0.9 VDD after SAE. Figures from runs of this commit's circuit
(the five corners, and the ff, -40 C, 1.98 V crossing of benches/offline.toml),
schematic parts:

| Corner | split at the sense inputs, codes 0 to 7 (mV) | split at the bitline ports (mV) | sense split with the margin (mV) | first code whose reads pass | its margin split at SAE (mV) | lowest wordline peak (% VDD) | wordline falls after SAE, codes 1 to 7 (ps) | highest node above VDD (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 8, 30, 62, 97, 139, 175, 214, 250 | 24, 57, 98, 138, 185, 225, 269, 309 | -56, -34, -1, 33, 75, 111, 150, 186 | 2 | -0.9 | 102.8 | -1, 133, 132, 132, 132, 132, 132 | 241 |
| ss | 5, 32, 74, 120, 171, 217, 265, 308 | 20, 65, 121, 178, 242, 302, 364, 422 | -49, -22, 20, 65, 116, 163, 210, 253 | 2 | 19.5 | 104.0 | 196, 192, 191, 190, 190, 190, 191 | 162 |
| ff | 5, 18, 38, 61, 91, 117, 147, 174 | 18, 40, 69, 98, 134, 163, 196, 226 | -68, -54, -34, -11, 19, 45, 75, 102 | 2 | -33.9 | 101.1 | -13, -0, 96, 95, 94, 94, 94 | 310 |
| sf | -2, 6, 25, 53, 90, 127, 166, 204 | 4, 27, 66, 112, 167, 221, 281, 337 | -60, -53, -34, -6, 31, 68, 107, 145 | 3 | -6.0 | 102.6 | -36, -13, 172, 170, 170, 169, 169 | 142 |
| fs | 16, 39, 69, 97, 132, 160, 191, 218 | 31, 60, 93, 123, 159, 189, 221, 250 | -40, -16, 14, 42, 76, 104, 135, 163 | 1 | -16.1 | 103.7 | 170, 170, 169, 170, 170, 171, 171 | 242 |
| ff, -40 C, 1.98 V | 3, 14, 34, 58, 91, 120, 153, 184 | 15, 39, 71, 104, 145, 181, 220, 257 | -71, -59, -39, -15, 18, 47, 80, 110 | 3 | -15.0 | 101.4 | -18, -7, 85, 84, 84, 84, 84 | 290 |

Code 0 fails its margin reads at every corner. The wordline reaches 101 to
104 % of VDD at every code, and from code 2 or 3 up it falls 84 (ff, cold)
to 191 ps (ss) after SAE, four gates after RDONE through the cut. At codes
1 and 2 at tt, ff, sf and the cold ff crossing SAE fires before the
wordline has risen through 0.9 VDD (a negative figure is the time still to
go), so wordline_after_sae is missed at those codes (signoff/pending). The
margin read now judges the split at SAE at tt and sf within a few mV, but
at ff the first passing code passes with -34 mV at SAE and at fs with -16
mV, because the read selects and SAE do not track exactly across corners
(design failures, sense inputs behind their bitlines). The trim rows at tt:
span of the mid code 69.6 % down and 46.2 % up (limits 30 % each),
monotonic. The highest probed node is 142 to 310 mV above VDD, the sense
inputs kicked by the 3 um read pass pfets' turn-off, so node_over_vdd is
missed (signoff/pending).

The whole bench's search map, with the extracted slice in all eight bits
(CI run of commit 666de8a), follows. Each corner's search runs at that
corner's own supply and temperature, as the specification's corner runs
do. A part of the sf or ss process trimmed as the datasheet's trim
procedure says, at 1.80 V and 25 C, holds a lower code, and at 1.62 V and
-40 C that code leaves the sense inputs well under the 80 mV floor (about
half of it at sf), with every bit still read right but the margin reads
failing at sf (scratch runs of the macro, as no bench here holds that code
at those corners).

| Corner | codes tried (F fails, P passes) | first passing code | held code | sense inputs, lowest and highest split over the 16 test reads (mV) | bitlines (mV) |
|---|---|---|---|---|---|
| tt | F, F, F, P | 3 | 4 | 84.7 to 99.0 | 162.1 to 179.9 |
| ss | F, F, F, P | 3 | 4 | 104.9 to 118.2 | 237.2 to 259.9 |
| ff | F, F, F, F, P | 4 | 5 | 73.6 to 88.4 | 142.7 to 156.2 |
| sf | F, F, F, F, F, P | 5 | 6 | 92.8 to 111.1 | 290.9 to 318.4 |
| fs | F, F, P | 2 | 3 | 60.9 to 68.9 | 99.8 to 108.1 |

Code 0 fails at every corner and the search steps, and no corner holds
code 7. The split at both nodes is inside 80 to 250 mV at tt only (Results).

## Results

Each figure names its run (the key is under the table) and whether it
comes from the schematic or from the macro with the extracted slice. Each
run writes its decks, logs and spec/table.md under build/ (the folder that
`--out` names, or build/signoff/issar.sim.BENCH).

| Row (limit) | tt | ss | ff | sf | fs | Run |
|---|---|---|---|---|---|---|
| function, whole.pass (1) | 1 | 1 | 1 | 1 | 1 | W, extracted slice |
| read_access, slowest read (4.5 ns; 3.0 at tt) | 1.522 ns | 2.314 ns | 1.156 ns | 1.949 ns | 1.949 ns | W, extracted slice |
| bitline_split at the sense inputs, lowest and highest (80 to 250 mV) | 84.7, 99.0 mV | 104.9, 118.2 mV | 73.6, 88.4 mV (missed) | 92.8, 111.1 mV | 60.9, 68.9 mV (missed) | W, extracted slice |
| bitline_split at the read column's bitlines, lowest and highest (80 to 250 mV) | 162.1, 179.9 mV | 237.2, 259.9 mV (missed) | 142.7, 156.2 mV | 290.9, 318.4 mV (missed) | 99.8, 108.1 mV | W, extracted slice |
| search: codes tried (F fails, P passes), held code | FFFP, 4 | FFFP, 4 | FFFFP, 5 | FFFFFP, 6 | FFP, 3 | W, extracted slice |
| whole_wordline_peak, lowest far-end peak of a read (95 %) | 99.7 % | 100.4 % | 97.4 % | 96.7 % | 101.8 % | W, extracted slice |
| whole_wordline_after_sae, shortest, codes 1 up (0 ps) | -5.4 ps (missed) | 158.6 ps | -16.9 ps (missed) | -40.7 ps (missed) | 149.5 ps | W, extracted slice |
| largest gap of zero and one means in a column, sense inputs and bitlines (no row; aim 3 mV) | 5.0, 4.1 mV | 4.3, 4.9 mV | 6.1, 4.9 mV | 5.1, 4.2 mV | 3.9, 3.9 mV | W, extracted slice |
| read_energy at tt, reads that a read follows (4 pJ) | 5.51 to 6.04 pJ (mean 5.80, missed) | | | | | W, extracted slice |
| write energy, a write that a read follows (no row) | 4.12, 4.47 pJ | | | | | W, extracted slice |
| whole_bitline_over_vdd (100 mV) | 196.3 mV | 139.8 mV | 228.3 mV | 138.4 mV | 187.8 mV | W, extracted slice (missed) |
| whole_sense_over_vdd (100 mV) | 166.2 mV | 151.7 mV | 172.5 mV | 149.3 mV | 159.9 mV | W, extracted slice (missed) |
| whole_rbl_over_vdd (100 mV) | 85.9 mV | 70.1 mV | 94.3 mV | 71.8 mV | 81.5 mV | W, extracted slice |
| whole_bitline_below_ground, lowest bitline (-100 mV) | -51.4 mV | -58.6 mV | -32.8 mV | -50.3 mV | -37.5 mV | W, extracted slice |
| whole_sense_below_ground, lowest sense input (-100 mV) | 1355 mV | 1216 mV | 1492 mV | 1176 mV | 1281 mV | W, extracted slice |
| whole_rbl_below_ground, lowest replica bitline (-100 mV) | -104.6 mV (missed) | -81.7 mV | -118.7 mV (missed) | -66.1 mV | -69.1 mV | W, extracted slice |
| CLK pin, highest above VDD and lowest (no row) | 113.4, -88.1 mV | 175.9, -205.3 mV | 79.0, -31.9 mV | 141.8, -224.9 mV | 120.7, -71.8 mV | W, extracted slice |
| whole bench: accepted and rejected time points, CPU (no row) | 14,684, 4,404, 4,138 s | 15,520, 5,224, 4,390 s | 14,867, 4,043, 3,936 s | 16,885, 5,622, 4,664 s | 13,247, 4,108, 3,754 s | W, rusage |
| sense_offset_sigma, 30 seeds (15 mV) | 9.28 mV | | | | | O, schematic |
| read_snm (150 mV) | 406.5 mV | 379.7 mV | 376.7 mV | 331.3 mV | 403.7 mV | N, schematic |
| trim_span_minus and plus, at tt (30 % each) | 69.6 %, 46.2 % | | | | | R, schematic parts |
| trim_monotonic at tt, trim_code0_fails (1) | 1, 1 | 1 | 1 | 1 | 1 | R, schematic parts |
| wordline_peak, lowest over every code (95 %) | 102.8 % | 104.0 % | 101.1 % | 102.6 % | 103.7 % | R, schematic parts |
| wordline_after_sae, codes 1 to 7 (0 ps) | -0.9 ps (missed) | 190.1 ps | -13.4 ps (missed) | -36.2 ps (missed) | 169.3 ps | R, schematic parts |
| margin split at SAE of the first passing code (no row) | -0.9 mV | 19.5 mV | -33.9 mV | -6.0 mV | -16.1 mV | R, schematic parts |
| replica_bitline_over_vdd (100 mV) | 88.4 mV | 74.1 mV | 98.7 mV | 76.2 mV | 86.3 mV | R, schematic parts |
| node_over_vdd (100 mV) | 241.1 mV | 161.9 mV | 309.6 mV | 142.0 mV | 242.0 mV | R, schematic parts (missed) |
| decoder_one_hot at tt (0) | 0 | | | | | D, schematic |
| standby_leakage at ff, stretch (2 uA) | | | 4.39 uA (missed) | | | L, extracted slice |
| slice_function (0 failures) | 0 | 0 | 0 | 0 | 0 | B, extracted slice |
| model_agreement, model.access_error_pct (15 %) | 4.75 % | 4.69 % | 4.65 % | 4.27 % | 5.50 % | M, model against extracted slice |
| model_read_function, wrong bits in the model bench's macro reads (0) | 0 | 0 | 0 | 0 | 0 | M, extracted slice |
| model_split, model_fit.split_mv (80 to 250 mV) | 85.4 mV | 106.3 mV | 92.2 mV | 77.1 mV (missed) | 78.6 mV (missed) | F, model |
| model_split_agreement, model_fit.split_error_pct (15 %) | 2.1 % | 9.4 % | 0.3 % | 12.0 % | 0.9 % | F, model against extracted slice |
| logic_bench, logic_reset, logic_routed (0 each) | 0, 0, 0 | | | | | G, logic |
| logic_setup_slack, logic_hold_slack (0 ns) | 2.243 ns, 0.244 ns | | | | | G, logic, worst of slow and fast |

Every figure of W, R, D, L, M, F, N, O and G is from the CI run of commit
666de8a in a fresh clone (below, run time). O now runs at tt only, as the
configuration asks; the other corners' offset was last measured on the
previous cut (8.95 to 9.05 mV). The whole bench's split is taken as SAE
crosses VDD/2, signed by the expected bit, for all eight bits of the 16
test reads, both at the read column's bitlines (column 2b + A4) and at the
sense inputs; bitline_split needs both inside 80 to 250 mV. It is met at
tt, where the replica now sets the split: the search held code 4 and every
bit read 84.7 to 99.0 mV at the sense inputs and 162.1 to 179.9 mV at the
bitlines. Elsewhere it misses on one side of the window. These splits
are at the code searched at each corner's own supply and temperature. With
the code that the trim procedure finds at 1.80 V and 25 C, the sf and ss
parts fall well under 80 mV at the sense inputs at 1.62 V and -40 C (about
half of it at sf, see Trim above), though every bit still reads right, and
the margin reads fail at sf. The read mux turns off as SAE crosses
VDD/2, so the sense inputs carry only 0.32 (sf) to 0.61 (fs) of the
bitline split, and the held split lies between the margin plus one and
plus two steps; ss and sf go over 250 mV at the bitlines, ff and fs stay
under 80 mV at the sense inputs (design failures, sense inputs behind
their bitlines). The wordline peaks at 96.7 to
101.8 % of VDD on every read, and on the test reads it falls 78 (ff) to
163 ps (ss) after SAE; on the search's reads at codes 1 and 2 at tt, ff
and sf SAE still fires 3 to 41 ps before it reaches 0.9 VDD (design failures, wordline behind
SAE at the lowest codes). Access is from CLK at VDD/2 to the last changing
Q at VDD/2. Read energy is judged on the 13 test reads whose next
operation is a read, with the address and every Q changing. The node rows
run from the first rising clock edge, over the search as well as the test;
the high bitline and the sense inputs are lifted by PRE_B's release and
kicked by the 3 um read pass pfets' turn-off at SAE, and the replica
bitline goes just under -100 mV at tt and ff on the search's code 0 reads.
Because the wordline falls 110 to 150 ps after SAE at tt, the low bitline
of every column runs on to about 0.97 V on a read (design failures,
bitlines running on after SAE), which is charge that sensing does not use.
Every missed row, and every row and part not built or rerun yet, stands on
signoff/pending with its reason; doc/failures.rst gives the cause of each
miss.

Runs: W is `signoff sim signoff/issar.toml whole --corner C`, R `replica`,
O `sa_offset`, N `snm`, L `leakage`, D `decoder`, M `model`, F
`model_fit`, G `logic_bench`, `logic_reset` and `logic_flow`, E
`signoff sim benches/offline.toml energy --corner tt` (make energy) and B
`signoff run signoff/bitslice.toml`.

Read energy by block group at tt, from the split-supply energy bench (E,
two writes then reads of rows 0 and 5, averaged over the three reads that
toggle every Q):

| Block group | before the last cut (pJ) | the last cut, code 5 (pJ) | this cut, code 3 (pJ) |
|---|---|---|---|
| timing control | 1.80 | 1.57 | 1.81 |
| slices (precharge, mux, write driver, sense amplifier, Q driver, margin) | 2.50 | 1.96 | 2.23 |
| replica column | 0.44 | 0.45 | 0.39 |
| row decoder and wordlines | 0.37 | 0.73 | 1.07 |
| input latches | 0.05 | 0.05 | 0.05 |
| cell array | 0.00 | 0.00 | 0.00 |
| total | 5.16 | 4.77 | 5.55 |

Every column is the same bench with the extracted slice (`make energy`).
Access on the same reads is 1.52 ns. This cut costs 0.78 pJ more than the
last one. The wordline now stays up through SAE and falls about 130 ps
after it at tt, so the bitlines of all 16 columns run on (slices); the
predecode lines carry their wire, the upper lines' drivers are twice as
wide and the cut has its own driver (decoder); and the read selects drive
3 um pass pfets through 16 um pfets, and PRE_B's pfets are twice as wide
(control). Read energy stays on the pending list (design failures, read
energy over its limit).

ISSAR has no feedback amplifier and no self-biased block (the sense
amplifier is a clocked StrongARM latch and every reference is a logic
threshold), so no stability or start-up row applies.

## Model

model/issar_model.sv is a real-number SystemVerilog model of the macro's
read for the trim search and the datasheet. It gives the access time and
the bitline split against supply, corner (through its parameter file) and
trim code, with the search margin and each bit's offset. Its equations:

| Quantity | Equation |
|---|---|
| clock to SAE | (d_rwl + d_fire) g(V) + (tau_rbl + code tau_trim) c(V) |
| split at SAE | split_rate s(V) (t_SAE - (d_wl + d_develop) g(V)) |
| split a margin read is judged on | the same at t_SAE + t_decide g(V) |
| clock to Q | t_SAE + (d_sense + tau_sense ln(split_ref / split)) g(V) |
| a bit reads right | +-split (on a search read, the judged split), less the margin against D on a search read, plus its offset, has the stored bit's sign |

Here g(V) = (V / V_fit) ((V_fit - vt_gate) / (V - vt_gate))^1.3 is the
alpha-power law's delay scale of the logic, c(V) the same with vt_cell for
the replica bitline's C dV / I (divided by the part's replica current over
nominal), and s(V) = ((V - vt_cell) / (V_fit - vt_cell))^1.3 the cell
current's scale. tau_rbl and tau_trim are the replica bitline's C dV / I at
code 0 and for one code step, and a split below zero is taken as zero.

The model bench (`signoff sim signoff/issar.toml model --corner C`, a
command bench of benches/model_bench.py) fits the parameters at each corner
from four decks that include only the blocks they need:

| Deck | Circuit | Gives |
|---|---|---|
| benches/model_ports.sp | extracted slice with 32 cores, 1 MHz AC on each control port | each port's capacitance, for the loads of the next deck |
| benches/model_control.sp | timing control, row decoder and replica column with the slices' port loads on RC wires, codes 0 to 7, at VDD and VDD - 0.15 V | d_rwl, tau_rbl, tau_trim, d_fire, d_wl, vt_gate, vt_cell |
| benches/model_slice.sp | extracted slice, SAE at two delays, then both with MRG | d_sense, tau_sense, split_ref, margin_mv |
| benches/model_read.sp | the whole macro in one transient: plain reads of 0xFF and 0x00 at codes 1, 4 and 7, then margin reads as the search makes them until a failing code sits next to a passing one | split_rate and d_develop (a line through the macro's mean split at the sense inputs against the model's own t_SAE), t_decide, the macro's own held code |

t_decide is chosen so that the model passes the same first code as the
macro's margin reads: if the macro first passes at code p, t_decide lies
between the time after SAE at which the model's split at code p reaches
the margin and that at code p - 1, and the bench takes the middle. The
model then runs rtl/trim_search.sv in Icarus at the corner's supply,
reads the macro on transistors at the held code in a second deck, and
prints model.access_error_pct against the locked 15 % (row
model_agreement); project row model_read_function fails those macro
reads on any wrong bit. The fit and the search alone form a second command
bench, model_fit (`python3 benches/model_bench.py fit`), which prints the
model's split at its held code for project row model_split (80 to 250 mV)
and split_error_pct, its distance from the macro's split at that code
(interpolated between the fit's read codes), for project row
model_split_agreement (at most 15 %). The planted fault that unwires eight
of the nine replica cells fails model_split (763.8 mV at tt in a scratch
run of the patched copy, one step before this commit's trim loads), so it
reruns only model_fit at each corner.
`make model-params` writes the fitted parameters into model/params and the
figures into doc/model_bench.csv (schematic control and replica, extracted
slice; runs of `signoff sim -j 1 signoff/issar.toml model --corner C` on
this commit's circuit):

| Corner | held code, model / macro | access, model (ns) | access, transistors (ns) | error | split, model (mV) | split, transistors (mV) | split error | margin (mV) | step (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 / 5 | 1.441 | 1.513 | 4.75 % | 85.4 | 83.7 | 2.1 % | 55.4 | 23.6 |
| ss | 4 / 4 | 2.221 | 2.330 | 4.69 % | 106.3 | 97.2 | 9.4 % | 48.4 | 32.6 |
| ff | 6 / 6 | 1.104 | 1.158 | 4.65 % | 92.2 | 92.5 | 0.3 % | 62.2 | 16.1 |
| sf | 5 / 6 | 1.853 | 1.936 | 4.27 % | 77.1 | 68.9 | 12.0 % | 52.7 | 20.1 |
| fs | 4 / 4 | 1.845 | 1.953 | 5.50 % | 78.6 | 79.3 | 0.9 % | 47.7 | 19.1 |

The transistor split is the mean over the 16 bit reads at the sense inputs
of the second deck's two reads at the model's code. The model holds the
macro's code at three corners and one code below it at tt and sf, and its
split agrees with the macro's within 12 %. The held split lies between the
margin plus one and plus two steps, and at sf and fs that is just under
80 mV, so model_split misses there (signoff/pending). At sf the fit deck's
plain read at code 1 returns two wrong bits, since code 1 leaves almost no
split there; those reads only feed the fit. model_fit takes about 4.5 to 5
minutes of CPU a corner and model about 5.5 to 6 (310 to 365 s in these
runs), most of it in the macro's reads (about 17 s to expand the macro,
then about 19 s a read).

`make model-mc` is the Monte Carlo of the search on the model, and `make
plots` draws the datasheet's curves; both are described in
doc/datasheet.md.

## Trim-search logic

rtl/trim_search.sv is signed off as logic by three command benches, each
run once (no_corners):

| Bench | Command | Row | Result |
|---|---|---|---|
| logic_bench | `make logic-bench`: benches/logic_bench.sv, the search around the model at the five corners' parameters in model/params, 24 parts a corner | logic_bench.failures = 0 | 0 of 860 checks failed |
| logic_reset | `make logic-reset`: benches/logic_reset.sv, two searches, one with X on q and the user inputs through reset | logic_reset.unknown_outputs = 0 | 0 |
| logic_flow | `make logic-flow`: scripts/logic_flow.sh, the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners with a 5 % derate | route_violations = 0, setup and hold slack >= 0 | 0 violations, setup 2.243 ns (slow), hold 0.244 ns (fast) |

The logic bench checks, for each part, that the held code is the first
code at which the model reads 0xFF and 0x00 with the margin, plus one (at
most 7), that a part with no passing code raises fail and holds 7, that a
reset in the middle of a search clears the outputs and restarts it, and
that once done the user side passes through with MARGIN low. Its parts
draw offsets up to 28 mV and replica currents from 0.8 to 1.15 of nominal,
then come four parts with one bit at 40 to 160 mV and four with one bit at
-400 mV, which no code can pass; four parts a corner are reset in the
middle of their search. The flow takes about 90 s of CPU.
The slow corner's Liberty is ss_n40C_1v60 and the fast one ff_100C_1v95;
the SDC (scripts/logic_flow/trim_search.sdc) has a 20 ns clock, and the
search's registers run on its falling edge, as in the whole bench.

## Layout

The bitslice is drawn by layout/bitslice.tcl, a Magic script that places
the kit's generated devices and wires them; `make layout` writes
build/layout/bitslice.gds in about 3 s. The slice is 12.0 um wide and
92.0 um tall (1103 um2), 1.5 um taller than before the read pass pfets
went from 1.5 to 3 um and the couplers from 1.4 to 2.4 um. Its four bitlines run in metal2 over the 16 rows
at a 2.7 um pitch, each carrying its 16 access devices, and a VSS line runs
between the two columns and along the left edge, so that no bitline has a
neighbour of another column or slice. The cores stay schematic and connect
at the CQ and CQB ports. From the bottom up the slice holds the write
driver, the margin logic, the output latch and Q driver, the StrongARM,
then the sense lines over a VDD and a VSS rail, the read pass and
sense-input precharge pfets, the read selects and PRE_B, the bitline
precharge, a band of metal3 lines, the write pass devices and the array.
The StrongARM sits right under the read pass devices, so the sense route
from a pass device to its amplifier input is about 3.5 um (about 22 um
before). WBL and WBLB climb to the write pass devices in metal4 lanes at
the slice's edges. Q is labelled on the Q driver's metal2. Device sizes sit
in a table at the top of the script.

The StrongARM is mirror-symmetric about the slice's axis. Its input pair is
placed as the four halves of spice/sense_amp.spice in ABBA order, with the
tail halves at the ends of the row, every input pad facing up and every
tail and drain wire going down, so each input faces one tail stripe and one
drain of its own side at the same distance. The sense-input precharge pfets
sit either side of the axis. A VDD metal3 line above the SBL line and a VSS
line below the SBLB line keep the select lines and the amplifier's bars
from facing either sense line. The margin block is mirror-symmetric too,
with its two couplers one each side of the input quad. A coupler has its
source and drain on one net, and LVS keeps it as a device on both sides.

Coupling of each control net to SBL and to SBLB in the extraction
(`signoff extract signoff/bitslice.toml bitslice`, summed capacitors),
before the symmetric redraw, after it, and with this commit's 3 um read
pass pfets and 2.4 um couplers:

| Net | before, SBL / SBLB (fF) | after, SBL / SBLB (fF) | now, SBL / SBLB (fF) |
|---|---|---|---|
| RSEL1_B | 0.706 / 0.425 | 0.059 / 0.059 | 0.090 / 0.092 |
| RSEL0_B | 0.296 / 0.170 | 0.061 / 0.053 | 0.081 / 0.073 |
| SAE | 0.668 / 0.551 | 0.065 / 0.054 | 0.096 / 0.084 |
| StrongARM tail | 0.424 / 0.305 | 0.179 / 0.176 | 0.184 / 0.181 |
| own-side drain (DA, DB) | 0.125 / 0.327 | 0.151 / 0.150 | 0.152 / 0.151 |
| the other column's far bitline (BLB0 to SBL, BL1 to SBLB) | | | 0.162 / 0.157 |
| wire total | 7.97 / 7.98 | 5.69 / 5.40 | 6.96 / 6.71 |

`signoff run signoff/bitslice.toml` signs the slice off: the kit's KLayout
deck and Magic's full rules, LVS, capacitance extraction, the locked row
slice_function on benches/slice.sp and the planted fault
(tests/faults/sa_cross_gates_swapped.patch, caught by LVS). The bench hangs
32 schematic cores on the extracted slice, writes both values into rows 0
and 15 through both column settings and reads each back, measures BL0's
capacitance with a 3 uA sink for 1 ns, and reads row 15 plain and with MRG
raised to measure the margin. The macro's configuration lists the slice with
its layout, so every deck that includes spice/bitslice.spice simulates the
extraction, and the bitline and in-slice wire estimates of the top level are
gone.

| Figure (extracted slice, B) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| slice.failures (limit 0) | 0 | 0 | 0 | 0 | 0 |
| smallest bitline split at SAE, slice.split_mv (mV) | 527 | 336 | 690 | 482 | 278 |
| BL0 capacitance, slice.bitline_ff (fF) | 17.7 | 18.2 | 17.2 | 17.0 | 18.6 |
| search margin, slice.margin_mv (mV) | 55.4 | 48.7 | 62.7 | 53.4 | 47.7 |

These are from the CI run of commit 666de8a, with the 3 um read pass pfets
and 2.4 um couplers (SIGNOFF PASS bitslice).

The 2.4 um couplers give 47.7 to 62.7 mV of search margin, against 35.5
to 46.9 mV with the former 1.4 um ones; the honest margin read needs
about 50 to 60 mV (Trim). The wider read pass pfets put 1 to 1.4 fF more
on each bitline, now 17.0 to 18.6 fF. The replica's bitline wire in the top
level is still set from the former extraction: 16.3 fF at tt less the 7.1
fF that the slice's devices give on the schematic, 9 fF.

![bitslice layout](doc/bitslice_layout.png)

## Building and testing

The project needs these tools on PATH: ngspice, Icarus Verilog (iverilog,
vvp), Magic, Yosys, OpenROAD and OpenSTA (sta) with OpenROAD-flow-scripts in
$FLOW_HOME and the PDK in $PDK_ROOT, Python 3 with pytest (and matplotlib
for `make plots`, which installs it), GNU make, git, patch, and `signoff`, the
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
| `make logic-bench` | the trim search around the model at the five corners' parameters, self-checking |
| `make model-params` | the model bench at the five corners, into model/params and doc/model_bench.csv, outside CI |
| `make model-mc` | the Monte Carlo of the search on the model, 1,000 parts a corner, into doc/model_mc.csv, outside CI |
| `make trim-conditions` | code 4 read on the macro at tt and at the tt process's supply and temperature extremes (benches/offline.toml held_code_read), outside CI |
| `make plots` | the datasheet's plots in doc/, from the committed model parameters and results |
| `make logic-reset` | the trim search's reset test in Icarus, which counts unknown outputs after reset |
| `make logic-flow` | the trim search through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners |
| `make check-generated` | regenerates the typed-out netlists and fails if they differ from the committed ones |
| `make layout` | draws the bitslice into build/layout |
| `make layout-png` | redraws doc/bitslice_layout.png from build/layout/bitslice.gds |
| `make energy` | the split-supply energy bench at tt, outside CI |
| `make sweep-driver` | the wordline driver sweep of access and energy at tt and ss, outside CI |
| `make crossings` | each block's shortest bench at the four crossing corners, and the whole bench at ff, -40 C, 1.98 V, outside CI |
| `make setup-time` | the input set-up bench at ss and ff, outside CI |
| `.ci/run` | CI: install, build, `signoff run` on every configuration in signoff/, `make test`, print signoff/pending |

The benches that CI does not run sit in benches/offline.toml, which
includes the macro's configuration and adds the crossing corners.

## Run time

The whole bench is the long run: the trim search, then eight words
written and read as checkerboard and inverse at 50 MHz, on about 2,800
transistors and 6,400 capacitors. It now runs `rusage all` and prints its
time points and CPU (whole.time_points, rejected_points, cpu_s). In the CI
run of commit 666de8a, five macro runs and the model and replica benches
at once on the 8-core machine:

| | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| accepted time points | 14,684 | 15,520 | 14,867 | 16,885 | 13,247 |
| rejected time points | 4,404 | 5,224 | 4,043 | 5,622 | 4,108 |
| CPU, ngspice's total analysis time (s) | 4,138 | 4,390 | 3,936 | 4,664 | 3,754 |

The same tt deck of the previous cut and of the one before it took 3,137
and 3,249 s of CPU side by side on this machine, against 1,326 to 1,525 s
on the machine behind the older figures, so most of the rise since then is
the machine; this cut's searches try one to three more codes than the last
cut's, which adds about 1,000 to 2,000 time points. `/usr/bin/time -v
.ci/run` in a fresh clone of commit 666de8a beside a copy of the shared
documents, with an empty HOME, took 1 h 31 min of wall time and 475
minutes of CPU (28,293 s user, 211 s sys), against the 150 minutes that
would let a 2-core machine finish inside CI's 120; an offline whole bench
at ff, -40 C, 1.98 V shared the machine. The model bench's fit now reads
the macro, so model_fit, model and the planted fault on the replica cells
take about 4.5 to 6 minutes of CPU a corner each. Both misses stand on
signoff/pending (whole_bench_cpu); doc/design_notes.rst (run time of the
whole bench) gives the levers tried before.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; row_decoder, bitslice and issar are typed out by scripts/ |
| layout/ | bitslice.tcl, the Magic script of the drawn slice |
| benches/ | ngspice decks, the whole bench's sequencer, the model bench, the logic benches, post-processing scripts, offline.toml |
| rtl/ | trim_search.sv |
| model/ | issar_model.sv, the real-number model, its search top and its fitted parameters (model/params, generated) |
| scripts/ | generators of the regular netlists and of benches/issar_cores.ic, the driver sweep, the logic flow, the Monte Carlo, the plots |
| signoff/ | issar.toml, bitslice.toml, the copies of the specification's limits, pending |
| tests/ | pytest tests, cases/ (own inputs), faults/ (planted bugs) |
| doc/ | datasheet.md, design_review.rst, design_notes.rst, failures.rst, the model and Monte Carlo results, the plots |
