Design review
=============

The plan was reviewed before any design work by hand arithmetic from the
kit's models, Liberty and technology file, without simulation. Every case
below was shown with a concrete failing example and the plan was corrected.
The last column names the test or run that covers the case, with what it
gave where it has run. "Still open" marks a cover that needs a run or a
part not built yet, which stands on the pending list. R11 to R17 come from
the review of the first cut and were fixed in the second, R18 to R24
from the review of the landed circuit with its drawn slice, and R25 to R32
from the review of the wordline cut and the held split.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sense-enable path (detector, SAE latch, two-stage driver) adds
       200 to 330 ps after the replica trips. A replica wordline that leads
       the row wordline by one stage leaves a split of over 250 mV at every
       code.
     - Serious
     - The replica wordline enable (RWLEN) leaves the internal clock ahead
       of WLEN, and WLEN is delayed by a copy of the fire path built of the
       same gate types, so the head start tracks the fire delay.
     - Replica bench at tt: the split of every code on a copy of a row
       bitline and the row-wordline-to-SAE delay (41.5, 117.8, 252.4 and
       914.3 mV at codes 0, 1, 4 and 7). The replica bench at fs (22.7,
       94.4, 205.6 and 833.0 mV) and row bitline_split of the whole bench
       at every corner, which in the first cut held at tt, ss, sf and fs
       and missed at ff (64.8 mV). Second cut: the WLEN delay chain is a
       gate-for-gate copy of the fire path plus eight inverters, and the
       margin search (R11) absorbs what is left of the residual term;
       bitline_split holds at all five corners with the extracted slice
       (81.8 mV at ff, README, results).
   * - R2
     - The trim span measured from the replica wordline includes the fire
       delay and gives only 17 % below the mid code.
     - Serious
     - The sense-enable delay is measured from the selected row wordline at
       VDD/2 to SAE at VDD/2 at bit 7, and the code table is re-spaced
       (code 4 at 200 to 280 mV, code 7 over 400 mV).
     - Replica bench at tt, rows trim_span_minus, trim_span_plus and
       trim_monotonic (121.1 %, 78.6 % and met in the second cut). The
       planted swap of the two- and four-load trim switches fails
       trim_monotonic.
   * - R3
     - A write ends on the clock edge that launches the next inputs, so the
       driver writes the next word into the old row, a new row's NAND3 can
       open while WLEN is high, and a rising CE can cut a runt clock.
     - Serious
     - A, D and WE pass through latches that are open only while precharge
       is on. CE has its own latch, open while CLK is low. WLEN is also
       held shut from the clock's fall, since the probe below found it
       reopening at the start of precharge.
     - The back-to-back write of a word and its complement to rows 0 and 5
       of one column, kept in the test sequence under tests/cases and run
       in the whole bench, which passes at all five corners; the whole bench
       at ff, -40 C, 1.98 V (whole_r3 in benches/offline.toml) passes with
       D at the write driver changing 0.333 ns after WL0 falls at its
       driver (benches/r3_post.py, tests in tests/test_r3_post.py).
   * - R4
     - The first read of the inverse pass expects the word that Q already
       holds, so no output toggles and the access measure finds nothing.
     - Serious
     - Every read expects the complement of the read before it across the
       search-to-test and pass boundaries (the inverse pass runs in
       reverse order). A test read with no Q crossing fails the run.
     - The sequencer's own Icarus test (tests/rtl), and the whole bench's
       post, whose tests include a read with no crossing.
   * - R5
     - The bitline is 12 to 16 fF, not 25 fF, so at 30 to 60 uA the split
       window of 80 to 250 mV is under 60 ps wide.
     - Serious
     - Bitline budgeted at 12 to 16 fF and a cell read current of 15 to
       30 uA (long access devices), which also raises the read SNM.
     - Replica bench splits at codes 0 and 1. Still open: the extracted
       slice's bitline capacitance against the estimate.
   * - R6
     - The whole run can take 10 to 35 minutes a corner, over a bench's
       default limit, and a 1 ps step would take hours.
     - Serious
     - The whole bench keeps its step at 20 ps, saves only the nodes it
       measures, starts from uic with a supply ramp, uses gear with a
       250 ps tmax and stops once the test has finished; with the extracted
       slice in all eight bits it sets minutes = 180.
     - The CPU time of the whole bench at every corner, recorded in the
       README.
   * - R7
     - The split scales with the supply, so a code 1 split of 90 mV at tt
       falls under 80 mV at 1.62 V.
     - Minor
     - Code 1 is aimed at 130 to 160 mV at tt.
     - Replica bench at tt (117.8 mV at code 1, under the aim) and at sf
       (159.8 mV at code 1, 1.62 V). Still open, with row bitline_split at
       ff.
   * - R8
     - With no mismatch and no noise, cores left to the operating point
       settle at mid-rail and draw about 256 uA of crowbar current.
     - Minor
     - Every core is set by .ic to the checkerboard and settles before the
       current is averaged.
     - Leakage bench, printing the smallest abs(Q - QB) beside standby_ua.
   * - R9
     - Minimum-length pull-ups leak tens of nA each at ff and 85 C, 2.6 to
       15 uA for the array.
     - Minor
     - Pull-ups of 1 um length in the core.
     - Leakage bench at ff, stretch row standby_leakage, which misses
       (on the pending list).
   * - R10
     - Bitline restore and the eight Q drivers switching together were
       under-allotted by about 0.35 pJ.
     - Minor
     - Energy allocations restated within the 4 pJ.
     - Whole bench, printing the largest bitline swing beside
       read_energy_pj. The swing is 950 to 965 mV at tt and read_energy
       misses (on the pending list).
   * - R11
     - The search never trims: code 0 leaves a readable split of the right
       sign at every corner, so it passes and code 1 is held everywhere.
     - Serious
     - Margin search. While the search reads, MARGIN is asserted and D
       carries the expected word, and each slice's margin block kicks the
       sense input that should stay high down by about 45 mV (schematic).
       The replica's trim adds one, two or four row-bitline loads, a
       linear table of about 70 mV a code. A zero-margin search was tried
       first and dropped (design failures, zero-margin search).
     - Replica bench at every corner: code 0 fails by 39 to 51 mV and the
       first passing code is 3 or 4 (row trim_code0_fails). Whole bench:
       the search map and held code at every corner, in the README.
   * - R12
     - The long access device kicks the bitline above VDD and the replica
       bitline skips its dead time, so lead minus fire is 78 to 107 ps and
       the replica bitline reaches 2.7 to 2.96 V at ff.
     - Serious
     - Access devices at l = 0.5. One replica wordline from the row
       driver's gate types, dropped by RDONE. The WLEN delay chain is a copy of the
       fire path, no device tuned at one corner. The replica wordline's
       wire is the extracted bitline's wire.
     - Replica bench at tt, ss, ff, sf and fs: splits at the bitline ports
       and the sense inputs, lead minus fire, highest replica bitline 74 to
       79 mV above VDD (row replica_bitline_over_vdd), highest probed node
       89 to 101 mV (row node_over_vdd, 100.8 mV at tt, on the pending list).
   * - R13
     - The sense node loads the bitline through an always-on read mux and
       the kickback goes back onto the bitlines.
     - Serious
     - The read mux turns off as the SAE latch sets (a NOR3 of WE, the
       column bit and sael), and the replica's load units are whole row
       bitlines with their sense nodes.
     - Column bench (split at the bitline and the sense inputs, kickback);
       sa_offset from a floating, cell-driven bitline at every corner.
   * - R14
     - Extraction moves the bitline load and nothing ties the replica to it;
       only the input pair is drawn symmetric.
     - Serious
     - The replica's wire is the extracted bitline less its devices; the
       slice is drawn with shields between columns and a mirror-symmetric
       StrongARM and margin block.
     - Bitslice configuration: slice_function at every corner on the
       extraction, bitline_ff 15.6 to 17.3 fF; the whole bench on the
       extracted slice at every corner.
   * - R15
     - The benches can pass a wrong circuit: an unsigned split, two codes
       exercised, a stiff offset source, a void run on an unchanged word.
     - Serious
     - Split signed by the expected data, function by Q at the end of each
       read, access on changing bits, the search map cross-checked with the
       held code, a floating cell-driven offset bench.
     - tests/test_whole_post.py (wrong-sign split, unchanged word, map
       against held code), tests/test_replica_post.py; sa_offset.
   * - R16
     - Read energy 6.94 pJ against 4 pJ.
     - Minor
     - Short access devices, one replica wordline, slimmer timing control,
       sense amplifier and Q driver, read mux off at SAE, the row NAND's
       WLEN pfet widened so the wordline falls sooner.
     - The split-supply energy bench (make energy) and the wordline driver
       sweep (make sweep-driver). Still open: read_energy misses (design
       failures, read energy).
   * - R17
     - The whole bench spends a third of its time on an operating point.
     - Minor
     - uic from the cores' .ic with a supply ramp, gear, a 250 ps tmax,
       and a stop once the test has finished. trtol stays at 1, because
       trtol 7 moved the split by about 4 mV and flipped its sign on one
       circuit. The solver is ngspice's default Sparse: KLU, twice as fast
       at 25 C, stalled at 85 C with the extracted slice (design failures,
       whole bench run time at 85 C).
     - The whole bench's CPU time at every corner, in the README.
   * - R18
     - Read energy 5.95 pJ on the highest read and 5.32 pJ mean at tt
       against 4 pJ. The low bitline of every column fell to 0.38 to 0.58 V
       on every read because the wordline stayed up 262 ps after SAE, the
       replica bitline swung to ground and below, WLEN drove sixteen row
       gates through a full-size copy of the SAE driver, and the highest
       read paid for the next write's data set-up.
     - Serious
     - Wordline cut from RDONE through the lower predecode lines, armed by
       a copy of the wordline's own rise; WLEN into the four upper predecode
       gates with a third-size copy driver; replica wordline stopped by
       RDONE in one gate and the replica bitline clamped in the access
       phase; StrongARM tail halved and cross pair at 2.5 um (1 um failed
       the offset); read energy judged on reads that a read follows, with a
       write's energy printed beside it.
     - read_energy on the whole bench at tt with the extracted slice, the
       split-supply energy bench (make energy) and sa_offset at every
       corner (8.7 to 9.1 mV). Still open: read energy misses at 4.53 to
       4.92 pJ (design failures, read energy over its limit).
   * - R19
     - The split was judged at the sense inputs, which lag the bitlines
       and were frozen one gate before SAE: 275 to 299 mV on the bitlines
       against 115 to 150 mV at the sense inputs at tt.
     - Serious
     - whole.split_mv holds both the read column's BL minus BLB and SBL
       minus SBLB at SAE for every bit of every test read, so
       bitline_split judges both; the sense route is about 3.5 um instead of
       22 um; the read selects turn off from sae1, in the stage that raises
       SAE; the column_mux comment now states the pass device's real width.
     - bitline_split on the whole bench at every corner and the replica
       bench's two splits per code. Still open: the sense inputs carry
       about two thirds of the bitline split through the 1.5 um pass
       devices (design failures, sense inputs behind their bitlines).
   * - R20
     - The sense inputs floated 128.5 to 151.8 mV above VDD through writes,
       and the mux's turn-off kicked them and the high bitline 106 to 125 mV
       above VDD during reads.
     - Serious
     - Two 0.42 um pfets on PRE_B hold SBL and SBLB at VDD through
       precharge, and precharge waits for SAE to fall, because the
       amplifiers' reset lifted inputs that were already being precharged
       (122 to 146 mV).
     - Project rows on the whole bench's highest bitline, sense input and
       replica bitline above VDD and lowest below ground, from the first
       clock edge on, at every corner; node_over_vdd on the replica bench.
       Still open: the read-time kick (design failures, sense inputs above
       VDD). The write driver's release was not reordered: the whole bench
       shows no bitline under -100 mV.
   * - R21
     - Zeros read 16 mV weaker than ones, from unequal couplings of
       RSEL0_B, RSEL1_B, SAE, the tail and the own-side drains to SBL and
       SBLB.
     - Serious
     - The slice is redrawn with the amplifier under the read pass devices,
       VDD and VSS metal3 shields over the sense lines and the control
       routing mirrored; every control net now couples to SBL and SBLB
       within 0.013 fF (README, layout).
     - The whole bench's mean split of zero reads and of one reads for
       each column, at the sense inputs and at the bitlines, at every
       corner (split_gap_mv, bitline_split_gap_mv).
   * - R22
     - A fresh clone's make whole gave no figure, because nothing built the
       layout.
     - Serious
     - build/layout/bitslice.gds is a file target, and every target that
       simulates the macro or the slice depends on it.
     - make whole in a fresh clone with an empty HOME, as the README gives
       it.
   * - R23
     - The Monte Carlo compared the trim with a fixed SAE that failed 15 of
       1,000 ss parts.
     - Minor
     - make model-mc sizes a fixed inverter chain and an untrimmed replica
       at one code so that all 5,000 parts read with 80 mV on the weakest
       bit, and reports the read time the trim saves and the parts at each
       code.
     - The Monte Carlo's table in the datasheet.
   * - R24
     - The whole bench's pins overshot the rails.
     - Minor
     - The bench's bridge edges are 100 ps, and it prints CLK's highest and
       lowest.
     - whole.clk_high_mv and clk_low_mv at every corner. Still open: CLK
       still reaches 79 to 176 mV above VDD and 32 to 205 mV below ground,
       so the 10 ps edges were not the cause (pending, whole bench pin
       edges).
   * - R25
     - The wordline cut did not wait for the wordline. ARMED rose 706 ps
       after CLK at every code while the wordline crossed VDD/2 at 830 ps
       (tt, extracted slice), the wordline was a 120 ps pulse that peaked at
       84 % of VDD and fell at the same time at every code, so a fixed gate
       chain set the development window.
     - Serious
     - ARMED is a half-scale dummy upper line with its wire and row-gate
       loads, two gates ahead of the wordline, and the cut reaches the
       wordline five gates after it; RDONE reaches the cut through two
       inverters, so at the long codes the wordline falls after SAE. The
       fire path lost its slow NOR latch (design failures, armed cut that did
       not wait for the wordline, SAE latch slow to set).
     - Project rows wordline_peak and wordline_after_sae on the replica bench
       (lowest far-end peak over every code and both reads, at least 95 % of
       VDD; time from SAE to the wordline's fall through 0.9 VDD at codes 1
       to 7, at least 0 ps) and whole_wordline_peak and
       whole_wordline_after_sae on every read of the whole bench, at every
       corner; the replica bench at the ff, -40 C, 1.98 V crossing
       (make crossings). Replica bench on commit 666de8a: the peak is 101.1
       to 104.0 % at every code and corner and the crossing, and from code 2
       or 3 up the wordline falls 84 to 191 ps after SAE; at codes 1 and 2
       at tt, ff, sf and the crossing SAE still fires 1 to 36 ps before the
       wordline reaches 0.9 VDD. Still open (pending, wordline_after_sae;
       design failures, wordline behind SAE at the lowest codes).
   * - R26
     - The margin read passed on the latch's late inputs: the read selects
       reached VDD - 0.5 V 81 ps after SAE and a margin read at code 2 passed
       with -0.9 and +1.8 mV of margin split at SAE (tt).
     - Serious
     - The read selects come from sael through a NOR3 and a 16 um pfet,
       crossing VDD/2 1 to 7 ps after SAE, so the latch decides on the split
       at SAE. The read pass pfets are 3 um and the couplers 2.4 um (drawn),
       for the sense-to-bitline ratio and the margin that the split window
       needs (design failures, read selects off too early or too late,
       margin kick behind the wordline).
     - The replica bench's first_pass_margin_split_mv (the margin read's
       split at SAE at the first passing code) and the whole bench's split at
       both nodes at every corner (bitline_split), and at the ff cold
       crossing. Replica bench on commit 666de8a: the first passing code
       passes at -0.9 mV at tt, -6.0 at sf and +19.5 at ss, but at -33.9 at
       ff and -16.1 at fs, where the read selects trail SAE. Still open
       (pending, bitline_split; design failures, sense inputs behind their
       bitlines).
   * - R27
     - The model's search held code 5 at ff where the macro's held 2; the
       model's split at its held code was 24 to 66 % off the macro's read at
       that code.
     - Serious
     - The model's split against code is fitted on the macro at codes 1, 4
       and 7, and a margin read is judged at SAE plus a fitted decision
       delay, found from the macro's own margin reads around its first
       passing code.
     - Project row model_split_agreement (model_fit.split_error_pct at most
       15 %) beside model_split, at every corner, and the planted fault
       replica_cells_unwired on model_split. Model bench on commit 666de8a:
       the model holds the macro's code at ss, ff and fs and one code below
       it at tt and sf, and its split is within 0.3 to 12.0 % of the
       macro's; model_split misses at sf and fs (77.1 and 78.6 mV).
   * - R28
     - The predecode lines, CUT_B and ARMED carried no wire load.
     - Serious
     - scripts/gen_row_decoder.py puts a pi section on every predecode line
       (50 ohm, 15 fF), on CUT and on the dummy line.
     - The decoder bench and the replica bench at every corner, with R25's
       wordline rows.
   * - R29
     - CI's CPU rose with the machine, not with the circuit.
     - Serious
     - The whole bench runs rusage all and prints its accepted and rejected
       time points and its CPU time; the levers are the next piece of work.
     - whole.time_points, whole.rejected_points and whole.cpu_s at every
       corner, and .ci/run's time, in the README (run time): 13,247 to
       16,885 accepted points and 3,754 to 4,664 s a corner, and 475
       minutes of CPU for .ci/run, in the CI run of commit 666de8a. Still
       open (pending, whole bench CPU).
   * - R30
     - Half of the over-VDD excursion comes from PRE_B's release.
     - Minor
     - Not treated yet; the rails are the next piece of work.
     - whole_bitline_over_vdd and whole_sense_over_vdd at every corner.
       Still open (pending).
   * - R31
     - Stale figures in the README, pending and design failures.
     - Minor
     - Each figure now names the run that gave it.
     - Reading the README, pending and doc/ against the CI run's tables.
   * - R32
     - The whole bench's verdict depended on its own test sequence: a
       sequence of another length, or one with no read that qualifies for
       read energy, gave pass = 0 with every word right.
     - Minor
     - benches/whole_post.py counts the test reads in
       tests/cases/test_sequence.svh and keeps the function verdict apart
       from the energy window; read_energy_pj then has no value and its own
       row fails.
     - tests/test_whole_post.py on a sequence of another length and on one
       with no energy window.
   * - D1
     - The tested rows 0, 5, 10 and 15 all have A3:A2 equal to A1:A0, so a
       row predecoder wired to the wrong address pair passes every whole
       run while twelve rows can never be reached.
     - Serious
     - A decoder bench steps all 16 addresses and fails unless the
       addressed wordline, and no other, rises.
     - Row decoder_one_hot of the project's configuration, and the planted
       fault that miswires the upper predecoder, which it catches.
   * - D2
     - Documented corner splits used per-corner codes. An sf or ss part
       trimmed at 1.80 V, 25 C holds a lower code, far under 80 mV at the
       sense inputs.
     - Serious
     - Documents say so.
     - No bench yet; pending, bitline_split.
