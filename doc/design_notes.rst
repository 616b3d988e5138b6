Design notes
============

These notes give the reasons behind the second cut's main choices. Every
figure names its run and says whether it comes from the schematic or from
the macro with the extracted slice.

Trim: margin search with a linear table
---------------------------------------
The search keeps the first passing code plus one, so it only trims if the
shortest code fails for a part with no offset. Two ways to get there were
open: fire SAE at code 0 before the selected cell has developed a split and
keep a zero-margin search, or read with a known margin during the search.

We built the zero-margin version first and dropped it, for two reasons
seen in scratch runs of the replica bench. A read whose split is 0 mV does
not fail for certain: the StrongARM then resolves from its own history, and
at tt, ff and fs it came out opposite to its last output, which is exactly
what the search's alternating reads of 0xFF and 0x00 expect. The split also
grows slowly at first (wordline rise, cell current, read mux), so the first
passing code can sit anywhere in that convex start and the held code landed
between 31 and 286 mV over the corners.

With the margin, every bit reads against about 50 mV during the search
(MARGIN high, D carrying the expected word; each slice's margin block kicks
the sense input that should stay high down through two 1.4 um overlap
couplers). A balanced read now fails for certain, and the first pass lies
past the convex start. The table is linear because the held split is then
between the margin plus one step and the margin plus two steps, and one
step of about 65 mV keeps that inside 80 to 250 mV with room for the
corners. Binary-weighted loads switched by TRIM0 to TRIM2 give the linear
table with no decoder and are monotonic by construction; the planted swap
of two of them (tests/faults/replica_load_swap.patch) breaks that and
fails trim_monotonic.

Replica bench results (schematic parts, `signoff sim -j 1
signoff/issar.toml replica --corner C`): code 0's sense inputs sit 40 to
53 mV against the expected data with the margin, the first code with a
positive split under the margin is 3 at tt, ss, ff and fs and 2 at sf (at
ff by 0.1 mV), and lead minus fire at code 0 is 59 to 135 ps, the
deliberate head start that makes code 0 fail. The whole bench with the
extracted slice, whose sense amplifiers decide each read, passes first at
code 4 and holds code 5 at every corner, with its lowest split 81.8 mV (ff)
to 144.9 mV (ss) (README, trim).

The margin is a capacitive kick, so it scales with VDD and with the ratio
of the couplers' overlap to the sense node and bitline. The extracted slice
gives 52 to 68 mV over the corners (bitslice configuration, slice.margin_mv).

Wordline driver
---------------
The row driver is a NAND2 of an upper and a lower predecode line and one
inverter. WLEN gates the four upper lines, and the wordline cut gates the
four lower ones, so the NAND's lower-line pfet is 3 um and its upper-line
pfet 2 um. The inverter's size was swept against access and read energy,
below, on the former row NAND3 with WLEN on each row; the sweep has not
been rerun on the predecoded gating.

`make sweep-driver` (scripts/sweep_driver.py) scales the inverter's nfet
and pfet together by 0.5, 0.75, 1 and 1.5 around DRIVER = (3.5, 8.0) um,
runs the split-supply energy bench (code 5, extracted slice) at tt and ss
on each, normalises access and read energy by their best value over the
sweep at the same corner, and sums them with equal weights, the
weighted-sum formulation of multi-objective geometric programming
(Optimizing Weight Factors in Multi-Objective Geometric Programming). The
run of 2026-12-26 (2,904 s of CPU over the eight points, on the timing
control before the WLEN fix of design failures, wordline pulse in
precharge) gave:

.. list-table::
   :header-rows: 1

   * - Driver scale
     - Corner
     - Access (ns)
     - Read energy (pJ)
     - Weighted sum
   * - 0.5
     - tt
     - 1.589
     - 5.827
     - 1.002
   * - 0.5
     - ss
     - 2.406
     - 4.741
     - 1.002
   * - 0.75
     - tt
     - 1.583
     - 6.010
     - 1.016
   * - 0.75
     - ss
     - 2.400
     - 4.965
     - 1.024
   * - 1
     - tt
     - 1.583
     - 6.102
     - 1.024
   * - 1
     - ss
     - 2.398
     - 5.073
     - 1.035
   * - 1.5
     - tt
     - 1.589
     - 6.184
     - 1.033
   * - 1.5
     - ss
     - 2.400
     - 5.194
     - 1.048

Access hardly moves (within 0.4 %), because the replica and the SAE path
time the read and the wordline only has to be up before SAE; energy falls
by 4.5 % at tt from scale 1 to 0.5. The weighted sum therefore picks the
smallest driver tried, at the edge of the sweep. We keep scale 1 in this
cut: the sweep does not measure the split at the held code, which a slower
wordline lowers at the bench's first-passing codes, and the whole bench at
the five corners was already running on scale 1. Scale 0.5 saves 0.27 pJ
of the 2.1 pJ that read energy misses by, and is the first step of its next
attempt, with the split at the held code as a constraint of the sweep.

Crossings of the specification's ranges
---------------------------------------
Each block's shortest bench ran once at the four crossings of
benches/offline.toml, outside CI (`make crossings`, or one at a time with
`signoff sim -j 1 benches/offline.toml BENCH --corner CROSSING`). All are on
the schematic blocks; the crossings are ss at 85 C (ss_hot, res and cap
high), ff at -40 C and 1.98 V (ff_cold, res and cap low), ff at 85 C and
1.62 V (ff_hot_low) and ff at 85 C and 1.98 V with res and cap high
(ff_high_passives). Every bench finished; the replica rows are from runs
after the WLEN fix (design failures, wordline pulse in precharge), the
others do not include the timing control. The figures:

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ff_high_passives
   * - snm: read SNM (mV, limit at least 150)
     - 378.0
     - 421.5
     - 345.1
     - 376.7
   * - column: write time (ns)
     - 0.613
     - 0.246
     - 0.431
     - 0.308
   * - column: split at the sense inputs (mV)
     - 636
     - 1228
     - 994
     - 1405
   * - column: bitline at SAE above VDD (mV, limit 100)
     - 90
     - 115
     - 95
     - 122
   * - column: kickback (mV)
     - 70
     - 90
     - 73
     - 93
   * - decoder: failures (limit 0)
     - 0
     - 0
     - 0
     - 0
   * - replica: span of the mid code, minus and plus (%, limit 30 each)
     - 102.2, 64.0
     - 105.5, 70.4
     - 90.3, 60.0
     - 102.3, 70.8
   * - replica: monotonic, code 0 fails
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - replica: replica bitline above VDD (mV, limit 100)
     - 79.6
     - 76.7
     - 73.5
     - 75.1
   * - replica: highest probed node above VDD (mV, limit 100)
     - 90.6
     - 108.2
     - 93.4
     - 99.1
   * - sa_offset: offset sigma, 30 seeds (mV, limit 15)
     - 6.91
     - 6.04
     - 6.48
     - 6.35

The block benches at the crossings miss one limit: BL0 (column bench) and
the highest probed node (replica bench) rise more than 100 mV above VDD at
1.98 V (ff_cold and ff_high_passives), as they do at the locked corners
(the column bench gives 102.8 mV at tt and 121.5 mV at ff). The cause is the same charge injection at the read pass pfets'
turn-off and the precharge release (design failures, sense inputs above
VDD); the case stands on the pending list with the row node_over_vdd
rather than as a new row. The back-to-back write of R3 at ff_cold runs in
the whole bench with WL0 at its driver and bit 0's D at the write driver
measured (`signoff sim -j 1 benches/offline.toml whole_r3 --corner
ff_cold`, benches/r3_post.py). It passes (held code 5, all 16 test reads
right, 1,420 s of CPU), and D at the write driver changes 0.333 ns after WL0
falls at its driver, over the nine changes that follow a WL0 pulse. Before
the WLEN fix the same run gave -0.107 ns: D changed under the wordline
pulse that WLEN let through at the start of precharge (design failures,
wordline pulse in precharge). Its lowest split is 76.4 mV, under the 80 mV
of bitline_split, and stands on the pending list.

Run time of the whole bench
---------------------------
The first cut's whole bench started from an operating point that took
about 955 s of CPU at tt by gmin stepping. The deck now starts with `uic`
from the cores' .ic under a 5 ns supply ramp, uses gear with a 250 ps
tmax, saves only the nodes it measures and stops 25 ns after the test has
finished. On the first cut's schematic at tt, runs of an earlier session
(folders not kept) took 7,896 s of CPU with the old deck and 833 to
1,021 s with the new settings, with the same figures. `set xtrtol=7`,
which lifts the trtol of 1 that any XSPICE device imposes, moved access by
2 % and the split by 4 mV there, so the deck keeps trtol at 1.

With the extracted slice in all eight bits, two more things came up. KLU
stalled at 85 C (design failures, whole bench run time at 85 C), so the
deck uses Sparse. And the sequencer's 33-bit output port hung ngspice's
Icarus shim at the first access (design failures, whole bench that never
ended); it now has two ports. The five corners then took 1,326 to 1,525 s of
CPU each (`/usr/bin/time -v signoff sim -j 1 signoff/issar.toml whole
--corner C`, five at once on the 8-core machine), against the aim of
15 minutes a corner. The test itself (the search, eight words, checkerboard
and inverse at 50 MHz) is not shortened, and the circuit is about 2,800
transistors, each with the kit's body resistor network, and 6,400
capacitors, most of them extracted, so the aim and the 150 minutes of
CPU for the whole of CI are missed and stand on the pending list.

This cut tried four more levers, each recorded here.

1. KLU at the cold and typical corners only (the deck could choose it from
   ngspice's $temp): the whole bench at ss took 1,545 s of CPU against
   1,523 s on Sparse, with the same figures (split 144.95 to 175.96 mV,
   access 2.434 ns). No gain, so the deck stays on Sparse.
2. KLU with vntol at 10 uV at 85 C: the fs run still stopped at 11.2 ns with
   "timestep too small" on a decoder stack node.
3. trtol, on the model bench's macro deck (two reads at tt, code 5, the same
   macro and settings as the whole bench, `rusage all`). Against a
   reference at reltol 1e-4, the whole bench's settings (reltol 1e-3, trtol
   1) read access 0.5 % long and the split 10 mV low; trtol 7 cut the
   transient's time points from 812 to 386 and its analysis time from 48.7
   to 26.1 s, but read access 2.8 % long and the split 12 to 17 mV low;
   trtol 3 did no better on the split. The ff corner's lowest split is
   81.8 mV against 80, so the deck keeps trtol at 1.

4. tmax at 1 ns in place of 250 ps, since about a fifth of the whole
   bench's time points sit in the idle stretches at tmax: of the five
   corners, tt, ff and fs ran to the end (ss and sf were stopped) and took
   1,374, 1,379 and 1,417 s, no less than before, and
   at tt the search passed at code 3 instead of 4, held code 4 and read a
   lowest split of 76.0 mV. So the deck keeps 250 ps. That run also shows
   how close tt's first passing code sits to the 3 to 4 boundary: one code
   lower, the held split's floor is the margin plus one step less the 0x00
   reads' deficit, below 80 mV (the same mechanism as the ff, -40 C,
   1.98 V crossing on the pending list).

The same runs show where a macro deck's CPU goes: about 140 s of the
kit's subcircuit and parameter expansion for its 2,800 transistors before
the first time point, then about 1.2 s a nanosecond of transient at tt.
The expansion is paid once in each whole run and once in each run of the
model bench. The replica bench is just as sensitive to the step: with
tmax at 25 ps in place of 10 ps (tt) its code-0 lead moved from 86 to 96 ps
and the splits at the sense inputs of codes 2 to 6 fell by 12 to 42 mV, so
its tmax stays at 10 ps.
