* timing_control: gated clock, precharge, wordline and sense-enable timing
.subckt timing_control CLK CE WE_L A4_L MARGIN_L RDONE PRE_B LATCH_G LATCH_GB WLEN RWLEN SAE WEN
+ RSEL0_B RSEL1_B WSEL0 WSEL1 MRG VDD VSS

* clock input
XMCK1N clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCK1P clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMCK2N clkbuf clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMCK2P clkbuf clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0

* CE latch, open while CLK is low so the gated clock has no runt
Xcelatch CE clkb clkbuf ce_l VDD VSS input_latch

* clock gate: clki_b drives the precharge gate, RWLEN and the WLEN delay chain,
* clki the fire path and its copy and the write enable
XMCG1N clki_b clkbuf ncg VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMCG2N ncg ce_l VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMCG1P clki_b clkbuf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMCG2P clki_b ce_l VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* clki: the fire NAND2, its copy and the write enable, about 10 fF
XMCI1N clki clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMCI1P clki clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.0 ps=4.0

* precharge: off with the clock, back on three gates after WLEN falls at the
* clock's fall, so that no wordline is still high when the bitlines are pulled up
XMWD1N wd1 WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMWD1P wd1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMWD2N wd2 wd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMWD2P wd2 wd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMWD3N wlen_db wd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMWD3P wlen_db wd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* Precharge also waits for SAE to fall. The sense amplifiers' reset lifts
* their inputs by the charge that their firing took off them, and when the
* sense inputs were already being precharged it took them 122 to 146 mV
* above VDD (replica bench, tt to ff).
XMSBN saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSBP saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* PRE_B: 64 precharge gates, the sense-input precharge, the replica precharge
* and clamp, the latch-enable and margin inverters and the wire, about 75 fF.
* Its pfets are 4 um so that it rises in about 100 ps and the margin kick,
* two gates later, lands well before the wordline rises.
XMPB1N PRE_B clki_b npb VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB2N npb wlen_db npb2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB3N npb2 saeb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB1P PRE_B clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMPB2P PRE_B wlen_db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMPB3P PRE_B saeb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

* input latch enables: open while precharge is on; 14 latches, about 30 fF each
XMLGN LATCH_G PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMLGP LATCH_G PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMLBN LATCH_GB LATCH_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMLBP LATCH_GB LATCH_G VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0

* replica wordline enable: one gate after the clock, reads only, off once sael rises
XMBK1N blkn WE_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBK2N blkn sael VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBK1P nbk WE_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMBK2P blkn sael nbk VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMBK3N blk blkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMBK3P blk blkn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* RWLEN drives one replica NAND3 input
XMRW1N RWLEN clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRW2N RWLEN blk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRW1P nrw clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRW2P RWLEN blk nrw VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Fire path: detector (in the replica), fire_b = NAND2(RDONE, clki), then
* three inverters to SAE. No latch is needed, because RDONE holds the replica
* bitline's clamp and so stays high until precharge, which waits for SAE to
* fall; clki drops SAE as the clock falls. A NOR latch here had two 3 um pfets
* in series on sael and took about 150 ps to raise it (replica bench, tt).
XMFR1N fire_b RDONE nfr VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMFR2N nfr clki VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMFR1P fire_b RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMFR2P fire_b clki VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* sael: the SAE driver, both read-select NOR3s and the replica block gate
XMSLN sael fire_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMSLP sael fire_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* SAE: eight sense-amplifier tails and resets and the SAE wire, about 50 fF
XMSD1N sae1 sael VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
XMSD1P sae1 sael VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMSD2N SAE sae1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMSD2P SAE sae1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* WLEN delay chain: a copy of the fire path, gate for gate (detector,
* fire_b, sael, sae1, SAE), so the replica wordline leads the row wordline by
* the fire delay. copy3 is a NOR2 with clki_b in place of sael's inverter, so
* WLEN is shut from the clock's fall (design failures, wordline pulse in
* precharge). The last three stages are the fire path's at a third of its
* width, because WLEN carries about a third of SAE's load.
XMC1N copy1 clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMC1P copy1 clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* RDONE's gates in the row decoder's cut, the fire NAND2 and the replica's
* wordline stop and clamp, as gate capacitors
XMC1LN VSS copy1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMC1LP VDD copy1 VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMC2AN copy2 copy1 ncp2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMC2BN ncp2 clki VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMC2AP copy2 copy1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMC2BP copy2 clki VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMC3AN copy3 copy2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMC3BN copy3 clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMC3BP ncp3 clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMC3AP copy3 copy2 ncp3 VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* SAE driver copy: WLEN carries the four upper predecode gates, the dummy
* upper line's gate and the wire, about 20 fF
XMC4N copy4 copy3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMC4P copy4 copy3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.67 l=0.15 ad=0.48 as=0.48 pd=3.9 ps=3.9
XMC5N WLEN copy4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=0.15 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMC5P WLEN copy4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.67 l=0.15 ad=0.77 as=0.77 pd=5.9 ps=5.9

* write enable and write column selects
XMWE1N wen_b clki nwe VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMWE2N nwe WE_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMWE1P wen_b clki VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMWE2P wen_b WE_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
* WEN: eight write-driver gates and the wire, about 70 fF
XMWENN WEN wen_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMWENP WEN wen_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMA4N a4b A4_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA4P a4b A4_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* WSEL: sixteen 1.5 um write pass gates and wire, about 50 fF each
XMWS0AN WSEL0 wen_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMWS0BN WSEL0 A4_L VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMWS0AP nws0 wen_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMWS0BP WSEL0 A4_L nws0 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMWS1AN WSEL1 wen_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMWS1BN WSEL1 a4b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMWS1AP nws1 wen_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMWS1BP WSEL1 a4b nws1 VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6

* Read column selects: RSEL0_B = NOT NOR3(sael, WE_L, A4_L), and RSEL1_B
* with a4b. The mux must be off by the time SAE crosses VDD/2, so that the
* latch decides on the split at SAE and a margin read judges that split.
* Both come two gates after sael, like SAE, but the NOR3 carries only its
* output inverter and the inverter's 8 um pfet lifts the sixteen read pass
* gates and the wire (about 75 fF) as fast as SAE's driver lifts SAE.
XMRS0AN rs0 sael VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8
XMRS0BN rs0 WE_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRS0CN rs0 A4_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRS0CP nrs0c A4_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS0BP nrs0b WE_L nrs0c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS0AP rs0 sael nrs0b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS0IN RSEL0_B rs0 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMRS0IP RSEL0_B rs0 VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMRS1AN rs1 sael VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.8 ps=3.8
XMRS1BN rs1 WE_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRS1CN rs1 a4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRS1CP nrs1c a4b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS1BP nrs1b WE_L nrs1c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS1AP rs1 sael nrs1b VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMRS1IN RSEL1_B rs1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMRS1IP RSEL1_B rs1 VDD VDD sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Search margin: MRG rises two gates after precharge lets go, on search reads
* only, and kicks each slice's expected-high sense input down by the margin
XMMD1N mgd1 PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMMD1P mgd1 PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMMD2N mgd2 mgd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMMD2P mgd2 mgd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMMG1N mrg_b mgd2 nmg VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMMG2N nmg MARGIN_L VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMMG1P mrg_b mgd2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMMG2P mrg_b MARGIN_L VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* MRG: sixteen kick-gate inputs and the wire, about 35 fF; 4 um so the kick
* is complete at the last slice before the wordline rises
XMMGON MRG mrg_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.6 ps=3.6
XMMGOP MRG mrg_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends
