Design failures
===============

Each note gives what failed, its cause and the fix. Every figure is from
the schematic, in the bench and corner named.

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

Replica wordline lead
---------------------
The replica wordline is meant to lead the row wordline by the time the fire
path takes (detector, SAE latch, two-stage driver), so that the code sets
the split alone. With WLEN built as an exact copy of that path, the replica
bench at tt gave splits of 111, 191, 324 and 941 mV at codes 0, 1, 4 and 7,
against targets of 40 to 70, 130 to 160, 200 to 280 and over 400 mV. The
copy is faster than the real fire path, because the detector and the SAE
latch see slow edges from the replica bitline and carry the SAE wire. Two
more inverters in the copy overshot (23, 102, 235 and 917 mV). The first
stage of the copy now has a 0.35 um nfet, which slows its falling edge just
enough. `signoff sim signoff/issar.toml replica --corner tt` now gives
61.6, 141.4, 274.5 and 928 mV, all inside their targets, with a
sense-enable span of 45.1 % below and 183 % above code 4.

That bench then left PRE_B with only two precharges and WLEN without its
wire, so precharge let go and the row wordline rose sooner than in the top
level. With PRE_B carrying the sixteen precharges and the wire of the top
level, and WLEN its 10 fF, the same command gives 41.5, 117.8, 252.4 and
914.3 mV and spans of 47.0 % and 190.9 %. Code 1 is now under its 130 to
160 mV target, in line with the 96.7 to 122.7 mV that the whole bench gives
at tt; the fix of the low split at the fast corner below takes it up.

Read energy over its limit (open)
---------------------------------
`signoff sim signoff/issar.toml whole --corner tt` gives 5.98 to 6.94 pJ a
test read against the specification's 4 pJ. A one-off copy of that run's
deck, not kept in the repository, stopped at 200 ns and with each block on
its own 0 V supply branch, split the charge of a search read at tt as: timing control 1.9 to 2.0 pJ, row decoder with its
wordline 1.7 to 1.9 pJ, the eight sense amplifiers with their Q drivers 1.2
to 1.5 pJ, replica column 1.0 pJ, precharge 0.5 pJ, input latches 0.1 pJ.
The architecture's allocation is 0.8, 0.6, 1.2, 0.1 and 0.4 pJ. The causes
are the wide pfets of the clock, replica and fire-path copy stages
(5 to 6 um) and the load of 32 long access devices on every wordline and
the drivers sized for it. The fix, still to be made, starts with the
replica column and the timing control. The row stays on the pending list.

Bitline split low at the fast corner (open)
-------------------------------------------
The whole bench holds code 1 at every corner. Its split at sense-enable is
96.7 to 122.7 mV at tt, 153.9 to 172.2 mV at ss, 136.0 to 175.1 mV at sf and
85.4 to 93.5 mV at fs, but 64.8 to 74.6 mV at ff against 80 mV. The search
keeps the first passing code plus one, and at ff the first passing code is
0 with code 1 one step above it; the ratio between the ss and ff splits at
code 1 is about 2.4, inside the 3.1 of the 80 to 250 mV window. The fix,
still to be made, raises the code 1 split by about a quarter, through the
replica lead or the code table, without taking ss over 250 mV. The row stays
on the pending list.
