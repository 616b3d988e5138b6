Design failures
===============

Each note gives what failed, its cause and the fix. Every figure names its
bench and corner, and is from the schematic unless it says extracted.

Sense amplifier offset over its limit
-------------------------------------
The first StrongARM had small input devices, and the sa_offset bench at tt
gave an offset sigma near 30 mV over the 30 fixed-seed samples, twice the
specification's 15 mV. The input pair's threshold mismatch scales as one
over the root of its area, so the pair is now 2.8 um by 0.36 um (about
1 um2 a device). The same bench then gave 11.3 mV at tt from a stiff
bitline source, and it gives 6.2 mV from the floating, cell-driven bitline
that it now reads.

Hysteresis from the output latch
--------------------------------
The NAND SR output latch first took its inputs straight from the StrongARM
outputs OA and OB. The latch state then loaded one side more than the other,
which showed in the sa_offset bench as about 7 mV of hysteresis between
reads of opposite data. Two small inverters now buffer each side, so OA and
OB see the same load whatever the latch holds.

Write driver outputs left floating
----------------------------------
With WEN low, both write-driver outputs floated. In the column bench the
falling WEN coupled the low side of the last write below ground. Two small
pfets gated by WEN now hold both outputs at VDD between writes.

Replica wordline lead (first cut)
---------------------------------
The first cut's replica wordline led the row wordline through a copy of the
fire path whose first nfet was lengthened to 0.35 um, tuned until the splits
at codes 0, 1, 4 and 7 met their targets at tt. That tuning held at one
corner only, and with the long access device the replica skipped the
bitline's dead time, so lead minus fire was 78 to 107 ps against 20 ps. The
WLEN delay chain is now a gate-for-gate copy of the fire path, behind eight
minimum inverters, and the search absorbs the residual (see the margin
search below).

Search that never trimmed
-------------------------
With code 0 leaving a readable split of the right sign at every corner
(41.5 mV at tt, 8.7 mV at ff in the replica bench), the search held code 1
everywhere and the split at ff was 64.8 mV. The replica column was rebuilt:
nine cells on one replica wordline, and TRIM0 to TRIM2 adding one, two and
four row-bitline loads (MIM capacitors switched at their bottom plate), a
linear table of about 70 mV a code. The search now reads with a margin (next
note). `signoff sim signoff/issar.toml replica --corner C` gives code 0
failing by 39 to 51 mV and the first passing code 3 or 4 at every corner.

Zero-margin search passed on a balanced sense amplifier
-------------------------------------------------------
The first try of the new replica kept the zero-margin search and added
lead until code 0 fired SAE before the row wordline rose. In scratch runs of
the replica bench, codes whose split at SAE was 0 mV to within 1 mV still
passed both reads at tt, ff and fs: with nothing on its inputs the latch
resolved from its own history, opposite to its last output, which is what
the search's alternating reads expect. The split also grew convexly at the
start of the development, so the held code landed anywhere from 31 to
286 mV. The search now asserts MARGIN on its reads and drives D with the
expected word, and each slice's margin block kicks the sense input that
should stay high down by about 45 mV (schematic; 65 to 85 mV on the
extracted slice with 2 um couplers, before they were cut to 1.4 um). A
balanced or barely developed read then fails for certain, and the first
pass sits past the convex start.

Replica bitline below ground
----------------------------
With all nine replica cells on until SAE cleared the replica wordline, the
replica bitline went to ground at low codes, and the wordline's fall then
coupled it to -0.25 V at tt (scratch replica runs). The replica wordline now
drops one NAND after RDONE, and its driver's pull-down is a normal device.

Wordline cut from the SAE latch
-------------------------------
To shorten the bitline swing, WLEN's last stage was made a NOR with sael,
so the wordlines fell one gate after the SAE latch set. At low codes sael
then came before the row wordline had risen, the wordline was cut short,
and the first passing code moved up to 5 at tt and 7 at ff and sf, leaving
no headroom. The NOR was taken out again; WLEN is the SAE driver's copy,
and the row NAND's WLEN pfet is 2 um so the wordline falls about 220 ps
after SAE at tt.

Wordline pulse in precharge
---------------------------
The whole bench's probe of WL0 at its driver (r3.dat, written at every
corner) showed, after every read of row 0, a second WL0 pulse of about
200 ps starting 0.85 ns after CLK fell (tt; 0.64 ns at ff, -40 C, 1.98 V),
with the address latches already open and bit 0's D changing 107 to 181 ps
before it ended. Cause: WLEN was NOR(copy2, sael), with copy2 the clock ten
gates late through the WLEN delay chain; the real sael clears as soon as the
clock falls, so WLEN reopened until copy2 caught up. Every read paid for a
second row activation against precharging bitlines, and the back-to-back
write case of R3 had its data change under an open wordline. Fix: clki_b
is a third input of that NOR, so WLEN stays shut from the clock's fall;
the three pfets in series are 4.5 um to keep the lead's rise.

Sense inputs above VDD
----------------------
The read pass pfets turning off at SAE inject their channel charge into
the isolated sense inputs, on top of the lift from precharge release. The
replica bench's highest probed node is 90.5 to 100.9 mV above VDD over the
five corners (100.4 mV at tt and 100.9 mV at ff), against the 100 mV that no
node may exceed; the column bench's BL0 at SAE is 121.5 mV over VDD at ff,
and the crossings at 1.98 V reach 108 to 122 mV (doc/design_notes.rst,
crossings). The whole bench, which prints the highest sense input over the
whole run (whole.sense_over_vdd_mv, added after this cut's CI run), shows
worse: 128.5 to 151.8 mV over the five corners (151.8 mV at ff, 161.5 mV
at ff, -40 C, 1.98 V), and at tt the sense inputs stay above VDD + 0.1 V
from about 1 ns after CLK rises on a write until the next read turns the
mux back on. A write turns the read pass pfets off at the clock edge, their
channel charge lifts the isolated sense inputs, and nothing restores them
while the mux stays off. The replica bench only sees reads, so it misses
this. Recorded attempts on the replica bench: the first cut's
replica bitline reached 2.7 to 2.96 V at ff (R12); the short access device,
the read mux off at SAE and a replica load of real row bitlines brought the
highest node to 89 to 101 mV over VDD (100.8 mV at tt); the WLEN fix left
it at 90.5 to 100.9 mV. In this cut two 0.42 um pfets on PRE_B hold the sense inputs through
precharge, so writes and idle cycles no longer lift them, and precharge
waits for SAE to fall, because the amplifiers' reset lifted inputs that
were already being precharged to 122 to 146 mV above VDD. The replica
bench's highest node is now 84.1 to 92.3 mV above VDD, so node_over_vdd
is met at every corner. The whole bench still sees the turn-off kick of
the read pass pfets at SAE: the high bitline 95.3 to 119.5 mV and the
sense inputs 95.3 to 114.0 mV above VDD (CI run of commit 97ac7ba). A
0.84 um pass device halves the kick but doubles the sense inputs' lag
behind the bitlines (scratch replica runs), and a slower RSEL_B edge lets
margin reads pass at code 0. whole_bitline_over_vdd and
whole_sense_over_vdd stand on the pending list.

Whole bench that never ended
----------------------------
Once MARGIN joined the sequencer's outputs, its output port grew to 33
bits, and no whole run finished: CI's tt run was stopped at 60 minutes, and
five runs on Sparse were still going after 100 minutes of CPU each. A
debugger attached to a running ngspice found it inside the Icarus shim's
step(), with a bit counter incrementing through billions of counts while
the Verilog thread waited. The shim holds a port's value in one 32-bit word,
so on a 33-bit port its loop over the changed bits never ends; a short deck
of the sequencer alone on its bridges hung the same way at the first access
(60 ns) and ran through 300 ns once the port was split. Fix: the sequencer
drives two ports of 17 and 16 bits, in the same order, so the deck's node
list is unchanged; its Icarus test reads them the same way.

Whole bench run time at 85 C
----------------------------
With the extracted slice in all eight bits, the whole bench at ff stopped
at 30.25 ns of 1200 ns after 4,384 s of CPU, with "timestep too small" on a
decoder node, and the fs run was still below 1 ns after minutes. Its
output showed about 200 time points a nanosecond while the circuit sat idle
in reset. Short decks of the first 1.5 to 12 ns at fs (run folders under
/tmp, not kept) took these to pieces: the schematic slice at 85 C and the
extracted slice at 25 C each ran 12 ns in about 7 s of transient; the
extracted slice at 85 C crawled with or without its capacitors, with
`set xtrtol=7`, and with trap in place of gear. A raw dump of all nodes
showed the step held near 2 ps (0.24 ps at its least) by microvolt chatter
on the transistor models' internal body nodes (the kit's models use the
body resistor network), in the decoder and the slices alike. The same deck
with ngspice's default Sparse solver in place of KLU ran the 4 ns in 58
time points. Cause: KLU's solution of this matrix at 85 C is noisy at the
microvolt level, and the step control follows the noise. Fix: the whole
bench uses Sparse at every corner (benches/whole.sp says why).

Row wordline late behind the gated predecoder
---------------------------------------------
Once WLEN was gated into the upper predecode lines, the row wordline rose
through a NAND3, the line inverter and the row NAND2, two gates more than
before. With six of the eight lead inverters left, the replica bench at tt
raised WL0 905 ps after CLK while SAE fired at 783 ps at code 0 and 906 ps
at code 4, so codes 0 to 4 had no split at all and code 5 only 21 mV at
the bitline. Six of the eight inverters are now gone, and WL0 rises about
10 ps after code 0's SAE, as before.

Replica detector slow under its new load
----------------------------------------
RDONE now drives the row decoder's cut and the replica wordline's stop as
well as the SAE latch. With the 1 um detector it rose 110 to 170 ps after
RBL passed VDD/2 (scratch runs of the replica bench's deck with the cut
nodes saved, tt), RWL fell about 250 ps after the threshold, and RBL went
to ground at every code. The detector is now skewed (3.0 um pfet, 0.6 um
nfet) to trip near 1.1 V, and its copy in the WLEN delay chain with it.

Unarmed wordline cut
--------------------
The first cut took RDONE into the lower predecode lines behind a copy of
one upper line only. At code 0, where RDONE comes before the row wordline
has risen, WL0 reached 0.70 V and was cut (tt). ARMED was then taken
through a copy of the row gate and driver as well, but that copy's stages
carried three to four times less load than the stages they copied, so
ARMED still rose about 120 ps before the wordline was half up and the cut
fell on a wordline that peaked at 84 % of VDD (next note).

Armed cut that did not wait for the wordline
--------------------------------------------
With the light ARMED copy and no wire on the predecode lines, the cut
landed at the same time at every code, 947 to 977 ps after CLK at tt,
while SAE moved from 877 ps (code 0) to 1,017 ps (code 7). The wordline
was a 120 ps pulse that peaked at 1.51 V and fell before SAE at code 7, so
a fixed gate chain, not the replica, set how long the bitlines developed,
and the macro's split grew by about 13 mV a code at ff where the replica
bench gave 26 to 36 mV. Fix, in three steps, each judged on a waveform of
one read (scratch decks of the replica bench and of four macro reads with
the extracted slice, tt, ss and ff):

1. The predecode lines, CUT and ARMED carry their estimated wire (50 ohm
   and 15 fF a line). This alone put the wordline's rise 75 ps later at tt,
   after SAE at codes 0 to 3.
2. A half-scale dummy of the whole row (upper line, row gate, driver and a
   folded wordline with 16 access gates) as ARMED tracked the wordline, but
   the cut still needed five gates after it, so the wordline stayed up 130
   to 460 ps after SAE. ARMED is now the far end of a dummy upper line at
   half scale with the line's wire and three row-gate loads, two gates
   ahead of the wordline, while the cut reaches the wordline five gates
   after ARMED, so the wordline has reached VDD before the cut acts.
3. The lower predecode gate is now a NOR2 with CUT, driven by a 10 um
   inverter, which takes one gate out of the cut. A NOR2 cut fed straight
   from a dummy row gate rose in 150 ps through its series pfets.

The wordline now peaks at 101 to 104 % of VDD at every code and corner
and, from code 2 or 3 up, falls 84 (ff, -40 C) to 191 ps (ss) after SAE
(replica bench, this commit; the next note covers codes 1 and 2).

Wordline behind SAE at the lowest codes (open)
----------------------------------------------
With the wordline 25 ps earlier against the replica than now, code 0's
development left 46 to 61 mV at the sense inputs and its margin reads
passed at tt, ss, ff and fs (replica bench, trim_code0_fails). With the
upper predecode gates and WLEN's driver back at their former sizes, code 0
fails everywhere, but at codes 1 and 2 SAE now fires before the wordline
has risen through 0.9 VDD: by 1 ps at tt, 13 ps at ff, 36 ps at sf and
18 ps at ff, -40 C, 1.98 V (code 1). The row NAND2 pulls the driver's input
down through two nfets, so at sf, with slow nfets, the wordline rises over
about 300 ps and trails the replica. What is left to try: a row gate whose
pull-down is wider for the wordline's rise, or a lead that tracks the row
gate's nfets as the dummy line tracks the upper line.

SAE latch slow to set
---------------------
The SAE latch was a NOR pair whose sael output rose through two 3 um pfets
in series, about 150 ps at tt, so RDONE reached SAE in about 290 ps while
RDONE's cut reached the wordline in about 210 ps, and at code 7 the
wordline fell 48 ps before SAE (replica bench, tt). The fire path is now a
NAND2 of RDONE and clki and three inverters, 195 ps at tt; RDONE holds the
replica bitline's clamp and so stays high for the rest of the access, so
no latch is needed. RDONE reaches the cut through two inverters, so the
wordline still falls after SAE at ff.

Read selects off too early or too late
--------------------------------------
To make the margin read judge the split at SAE, the read selects now come
from sael through a NOR3 and an inverter, in parallel with SAE's two gates.
Driven hard (2 um NOR pull-down, 12 um pfet) RSEL crossed VDD/2 about 15 ps
before SAE, the pass pfets were mostly off 30 ps before SAE, and the
bitlines went on falling at 4 to 5 mV/ps while the sense inputs stood
still: the sense inputs carried 0.3 to 0.4 of the bitline split (replica
bench deck, tt). Driven softly (0.84 um, 8 um) RSEL crossed 35 to 45 ps
after SAE and the latch gained 30 to 40 mV after SAE. With 1.6 um and
16 um it crosses 1 to 7 ps after SAE at tt, ss and ff (scratch macro reads),
and the split 40 ps after SAE is within a few mV of the split at SAE.

Margin kick behind the wordline
-------------------------------
Once the wordline rose earlier, MRG, which rises two gates after PRE_B,
reached the sense inputs after the wordline: PRE_B took 400 ps to rise
through its 2 um pfets, and MRG at the last slice crawled from 50 % to full
over another 300 ps, so the margin at SAE was 15 to 18 mV instead of about
45 mV (scratch macro reads, tt and ff). PRE_B's pfets and the clock gate
are now twice as wide and MRG's driver is 4 um, so the kick lands about
200 ps before the wordline at tt.

Replica bitline clamp that latched
----------------------------------
To hold RBL at VSS when the replica wordline falls, an nfet gated by RDONE
was put from RBL to VSS. At 1.5 um it beat the replica precharge, and with
the detector it formed a latch that held RBL at 0 V from power-up (scratch
run at tt). PRE_B is now in series with it, so it acts only in the access
phase, and RBL's lowest point at code 0 is 81 mV below ground at tt
against 236 mV before (replica bench).

Read mux left on through the read
---------------------------------
To keep the pass pfets' turn-off kick off the sense inputs and let them
follow their bitlines, the read selects were made static (NOR2 of WE_L and
A4) and the mux stayed on through every read. The whole bench at tt with
the extracted slice then passed the search at code 0 and held code 1, and
its test reads split 1.4 to 10.7 mV at the sense inputs when SAE crossed
VDD/2 while every Q still came out right. With the inputs tied to bitlines
that go on developing, the latch resolved on the split of 50 to 100 ps
after SAE, so the margin read no longer measured the split at SAE. Holding
SAE back until the wordline cut gave every code at least the cut's minimum
wordline width of development, and code 0 split 207 mV (scratch replica
deck). The read selects are again a NOR3 with sael, so the mux turns off as
SAE rises; their output inverter is half the former size, so the turn-off
follows SAE's own edge.

Sense amplifier slimmed too far
-------------------------------
The first slimmer StrongARM had a 1 um tail, 0.9 um input halves and 1 um
cross nfets. Its offset sigma was 18.3 mV at sf (sa_offset, 30 seeds),
against 15 mV. With 2 um cross nfets it was 13.0 mV, with 1.4 um input
halves as well 10.1 mV, and with 1.2 um halves 11.0 mV (scratch runs of the
same bench at sf). The cross nfets' mismatch counts more than the review's
estimate, because at 1 um they are only 0.15 um2. The input halves stay at
1.4 um and the cross nfets are 2.5 um; the tail is 1 um.

Sense inputs behind their bitlines (open)
-----------------------------------------
The specification's split is the bitlines', and the sense amplifier decides
on its own inputs, which follow the bitlines through the read pass pfets.
The previous cut turned the mux off from sae1, about 80 ps after SAE, so
the latch went on integrating its inputs and the search's margin reads
passed one code early, at a margin split of -16 to -27 mV (replica bench,
CI run of commit 97ac7ba). This cut turns the mux off as SAE crosses VDD/2
(read selects off too early or too late, above), so a margin read judges
the split at SAE, and the replica bench's first passing code now passes at
-0.9 mV at tt. The price is the ratio of the sense inputs' split to the
bitlines': at SAE the wordline is up and the bitlines fall at 3 to 5 mV/ps,
and the sense inputs lag them by the pass pfet's RC. With 1.5 um pass pfets
they carried 0.25 (ss) to 0.38 (ff) of the bitline split on the macro
(scratch macro reads at code 3), with 3 um about 0.4 (ss) to 0.55. The
held split lies between the margin plus one and plus two code steps at the
sense inputs, and the ratio makes that window [80 mV, 250 mV times the
ratio] about 100 mV wide at ss, while the margin (47 to 62 mV) and the step
(12 to 26 mV) vary by corner: ss's bitlines reach about 240 mV while ff,
sf and fs hold 60 to 77 mV at the sense inputs (model bench's macro reads,
doc/model_bench.csv). The replica bench also shows the honesty varying by
corner, since the read selects and SAE do not track exactly: the first
passing code passes at -34 mV at ff and -16 mV at fs. Nor does the code
track supply and temperature. The trim procedure searches at 1.80 V and
25 C, and on the sf and ss processes that code leaves the sense inputs well
under 80 mV at 1.62 V and -40 C (about half of it at sf), where the share
of the bitline split that reaches them is smaller, with every bit read
right but sf's margin reads failing (scratch runs of the macro with the
extracted slice). What is left to try: a pass device whose turn-off is
tied to SAE itself in each slice, or a StrongARM with an input pair on
each column so that no pass device sits between the bitlines and the
latch. The code's tracking of supply and temperature has no fix yet.

Replica bitline still swings to ground (open)
---------------------------------------------
The replica wordline now falls one gate after RDONE, but RDONE itself
trips 70 to 110 ps after the replica bitline passes the detector, and the
clamp that keeps code 0 above -100 mV then pulls the bitline to VSS. At the
held code the replica bitline goes from VDD to about 60 mV below ground on
every read (CI run of commit 97ac7ba, whole.dat at ff, test reads of row
0), about 0.45 pJ of the replica's share at tt. The row bitlines, by
contrast, now stop 0.22 to 0.25 V below VDD at ff, with WL0 falling 31 to
32 ps after SAE. A stop that acts before the detector's full swing, and a
clamp only at the short codes, are still to try.

Replica bitline below ground on the search's code 0 reads (open)
----------------------------------------------------------------
The whole bench with the extracted slice takes the replica bitline to
-104.6 mV at tt and -118.7 mV at ff on the search's reads at code 0, where
it falls fastest, against -81.6 mV at worst before this cut (CI run of
commit 666de8a). RDONE now also drives the fire NAND2 and the cut's two
inverters, so the detector trips later and the replica wordline's stop and
the clamp, one gate after RDONE, arrive with the bitline closer to ground.
Scratch runs of the replica bench's deck gave -79 mV at ff, code 0, with
RDONE on the same gates, so the whole bench's extra undershoot is not
explained yet. What is left to try: the stop taken from the
detector's own output before RDONE's load, or a buffer between the
detector and RDONE's other loads.

Sense inputs kicked further above VDD by the wider pass pfets (open)
--------------------------------------------------------------------
The 3 um read pass pfets turn off with a 16 um select driver at SAE, and
their gate charge lifts the isolated sense inputs: the replica bench's
highest node is 142 (sf) to 310 mV (ff) above VDD, against 84 to 92 mV
with the 1.5 um pass pfets, and in the whole bench at tt SBL0 reaches
1.96 V just before SAE on a read of row 0 (CI run of commit 666de8a).
node_over_vdd, met before this cut, now misses. What is left to try: a
half-width dummy on each sense input driven by the select's complement, so
the turn-off charge cancels.

Bitlines running on after SAE (open)
------------------------------------
The cut reaches the wordline four gates after RDONE and lands 110 to
150 ps after SAE at tt, so the cells go on discharging the bitlines of all
16 columns after the latch has decided: in the whole bench at tt a bitline
of column 0 falls to 0.97 V on a read of row 0, a swing of about 830 mV
where sensing used under 200 mV (CI run of commit 666de8a). That is most
of this cut's rise in the slices' energy. What is left to try: a cut from
the fire path's own NAND2, one gate after RDONE, with the dummy line's
guard, so the wordline falls within a gate or two of SAE.

Read energy over its limit (open)
---------------------------------
The specification holds read energy at 4 pJ at tt on the whole circuit.
Seven recorded attempts:

1. First cut, schematic: 6.94 pJ (`signoff sim signoff/issar.toml whole
   --corner tt`). The review's estimate put about 3.3 pJ of that in timing
   control, the decoder and wordlines, and the replica column.
2. Second cut, schematic: 4.59 pJ (`make energy`, split-supply bench at tt,
   code 5): control 1.85, slices 1.89, replica 0.43, decoder and wordlines
   0.37, input latches 0.05 pJ. The access device went from l = 2.0 to
   0.5 um, the replica to one coded wordline and nine cells, the read mux
   turns off at SAE, and the sense amplifier and Q driver were halved.
3. Second cut with the extracted slice in all eight bits: 6.10 pJ (same
   bench): control 2.30, slices 2.70, decoder and wordlines 0.61, replica
   0.44, input latches 0.05 pJ. The drawn slice adds about 0.8 pJ of its
   own wire and diffusion, and its control and wordline inputs carry more
   than the schematic estimates, which costs the control chains and the
   row driver about 0.7 pJ more.

4. The WLEN fix (wordline pulse in precharge, above), with the extracted
   slice: 5.16 pJ (same bench): control 1.80, slices 2.50, replica 0.44,
   decoder and wordlines 0.37, input latches 0.05 pJ. The whole bench at
   tt gives 5.32 pJ on average over its 16 test reads and 5.95 pJ at most
   (`signoff sim -j 1 signoff/issar.toml whole --corner tt`).

5. This cut, first try, extracted slice: 4.23 pJ (same bench): control
   1.25, slices 1.82, decoder and wordlines 0.66, replica 0.44, input
   latches 0.05 pJ. The wordline is cut from RDONE through the lower
   predecode lines, WLEN drives four predecode gates instead of sixteen row
   gates through a third-size copy driver, the replica wordline stops in
   one gate, the StrongARM had a 1 um tail and cross pair, and the read
   mux stayed on. That circuit failed the search (read mux left on, above)
   and the offset limit (sense amplifier slimmed too far, above).
6. This cut, second try: 4.77 pJ (same bench): control 1.57, slices 1.96,
   decoder and wordlines 0.73, replica 0.45, input latches 0.05 pJ, with
   the cross pair at 2.5 um, the input halves at 1.4 um and the read mux
   turned off at SAE again. The decoder's share doubled: the upper and
   lower predecode lines, the cut's ARMED copy and the cut now switch on
   every read, which costs more than WLEN into sixteen row gates did. The whole bench at tt gives 4.51 to 4.90 pJ on
   the 13 test reads that a read follows, with the address and every Q
   changing (read energy is no longer judged on the read before a write,
   which paid for the write's data set-up).

7. The replica-timed cut, with the extracted slice: 5.55 pJ (same bench,
   now at code 3): control 1.81, slices 2.23, decoder and wordlines 1.07,
   replica 0.39, input latches 0.05 pJ (5.60 and 5.69 pJ on two earlier
   steps of it). The wordline now stays up through SAE and falls about
   130 ps after it at tt, so the bitlines run on; the predecode lines carry
   their wire, the upper lines' drivers are twice the size, the cut has its
   own 10 um driver and the read selects drive 3 um pass pfets through
   16 um pfets.

Cause: the control lines run across all eight slices and switch every
cycle (PRE_B, RSEL, SAE, MRG and their drivers), and each slice's
precharge restores both bitlines of both columns. What is left to try: one
precharge pulse on the selected column pair only, control drivers sized to
the extracted loads, and the bitline swing cut by dropping the wordline
from the SAE latch once the WLEN delay chain covers the wordline's rise (the first try
of that cut the wordline short, see above). The row stays on the pending
list with its best figure, 4.77 pJ on the energy bench (4.53 to 4.92 pJ on
the whole bench, CI run of commit 97ac7ba), both on the circuit whose
wordline was cut before SAE.

Model split below the transistors
---------------------------------
The model bench's first fit loaded the control deck's row wordline with
the slice bench's estimate (5 fF and 61 fF behind 100 ohm) and put SAE's
eight sense amplifiers on one node at the driver. Its control deck then
raised WL0 15 ps late and SAE 36 ps early against a probe of the macro at
tt, code 7 (CLK to WL0 0.886 against 0.871 ns, to SAE 1.048 against 1.084
ns), so the model's split at each code sat 30 to 40 mV below the macro's
and its search held code 6 or 7 where the whole bench holds 5. An AC run of
the extracted slice gave 5.2 fF on each wordline port and 10.6 fF on SAE,
where the estimate had about 8 fF a slice on the wordline. Fix: the
model_ports deck measures every control port of the extracted slice at
each corner, and the control and slice decks build the macro's 25 ohm
wires from those values. The model's split now lies within 1 to 22 mV of
the transistors' (doc/model_bench.csv). Its access is still 4 to 6 %
short at every corner, which is inside model_agreement's 15 % but at its
aim of 5 %.

Model slice deck stopped at 85 C
--------------------------------
At fs the model_slice deck stopped at 39.55 ns with "timestep too small"
on the MRG source's branch, with a 20 ps tmax and with trap as well as
gear. Its first fixed SAE delays (0.15 and 0.3 ns after the wordline
buffer) also gave only 5 to 13 mV at ss, so a read of a 0 came back wrong.
Fix: a 10 ps tmax, and SAE delays taken from the control deck's wordline
to SAE window at codes 5 and 7, so both reads bracket the held code's
split at every corner.

Whole bench pins beyond the rails (open)
----------------------------------------
A review of the whole bench's tables from CI (commit e827b67) found the
macro's CLK pin 109 to 172 mV above VDD and 76 to 229 mV below ground at
its edges, and TRIM0 up to 131 mV above and 175 mV below, worst at ss and
sf. The XSPICE bridge drives each kit buffer's input with a 10 ps edge, and
the likely path is the buffer's gate-drain coupling, which carries that
edge onto its output before the output stage turns; no run with slower
edges has confirmed it yet. The bench, not the macro, is at fault, but the
macro's input devices see the excursion. Fix to make: bridge edges of about 100
ps, then rerun the five corners and the set-up bench, since the clock's
arrival at the pins moves. It stands on the pending list.
