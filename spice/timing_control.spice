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

* clock gate: clki_b drives the precharge gate, RWLEN, the WLEN delay chain and the SAE latch
XMCG1N clki_b clkbuf ncg VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMCG2N ncg ce_l VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMCG1P clki_b clkbuf VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMCG2P clki_b ce_l VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMCI1N clki clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCI1P clki clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* precharge: off with the clock, back on three gates after WLEN falls
* so that no wordline is still high when the bitlines are pulled up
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
* PRE_B: 64 precharge gates, the replica precharge and clamp, the
* latch-enable inverter and the wire, about 70 fF
XMPB1N PRE_B clki_b npb VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB2N npb wlen_db npb2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB3N npb2 saeb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB1P PRE_B clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB2P PRE_B wlen_db VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPB3P PRE_B saeb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* input latch enables: open while precharge is on; 14 latches, about 30 fF each
XMLGN LATCH_G PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMLGP LATCH_G PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMLBN LATCH_GB LATCH_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMLBP LATCH_GB LATCH_G VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0

* replica wordline enable: one gate after the clock, reads only, off once SAE is latched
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

* Fire path: detector (in the replica), SAE latch set by RDONE and cleared
* while the clock is low, then the two-stage SAE driver
XMSX1N x RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMSX2N x sael VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMSX1P nsx RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMSX2P x sael nsx VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
* sael: the SAE driver, the WLEN delay chain's last NOR and the replica block gate
XMSL1N sael x VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMSL2N sael clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMSL1P nsl x VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMSL2P sael clki_b nsl VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* SAE: eight sense-amplifier tails and resets and the SAE wire, about 50 fF
* sae1: the SAE driver and both read selects
XMSD1N sae1 sael VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
XMSD1P sae1 sael VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMSD2N SAE sae1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMSD2P SAE sae1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* WLEN delay chain: a copy of the fire path, gate for gate, behind two
* minimum inverters. The copy makes the replica wordline lead the row
* wordline by the fire delay, and the inverters add enough lead that code 0
* leaves well under the search margin on the bitlines. The row wordline now
* rises through the upper predecode line and the row NAND2, two gates more
* than the replica's, which six of the former eight inverters make up.
XML1N lead1 clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XML1P lead1 clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XML2N lead2 lead1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XML2P lead2 lead1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* detector copy
XMC1N copy1 lead2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMC1P copy1 lead2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* RDONE's gates in the row decoder's cut and the replica's wordline stop and
* clamp, as gate capacitors
XMC1LN VSS copy1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMC1LP VDD copy1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.09 as=2.09 pd=15.0 ps=15.0
* latch copy: x, then sael, whose second input is the real sael so that the
* wordlines fall one gate after the SAE latch sets
XMC2AN copy2 copy1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMC2BN copy2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMC2AP ncp2 copy1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMC2BP copy2 VSS ncp2 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=3.0 ps=3.0
* copy3 = NOR3(copy2, sael, clki_b). The real sael clears as soon as the
* clock falls, while copy2 follows the clock four gates later; as a NOR2 of
* copy2 and sael it reopened WLEN for about 200 ps at the start of every
* precharge after a read (design failures, wordline pulse in precharge).
* clki_b holds it shut from the clock's fall. Its pfet sits next to VDD,
* since it settles first on a rising clock, and copy2, the last to
* arrive, next to the output. The copy's last three stages are the fire
* path's at a third of its width, because WLEN carries about a third of
* SAE's load, so each stage keeps the fanout of the gate it copies.
XMC3AN copy3 copy2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMC3BN copy3 sael VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMC3CN copy3 clki_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMC3CP ncp3c clki_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMC3BP ncp3 sael ncp3c VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMC3AP copy3 copy2 ncp3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
* SAE driver copy: WLEN carries the four upper predecode gates, the cut's
* ARMED gate and its wire, about 20 fF
XMC4N copy4 copy3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMC4P copy4 copy3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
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

* Read column selects: NAND3 of the write enable's complement, the column
* bit and sae1, so the read mux turns off in the same stage that raises SAE,
* and the latch samples the split that its inputs hold as SAE crosses.
* Turned off one gate early, from sael, the mux left the sense inputs about
* half the bitline split (whole bench, ff); left on through the read, it let
* the bitlines' later development reach the latch while it resolved, and
* margin reads passed at code 0 (design failures, read mux left on). The
* sae1 pfet is sized to the sixteen read pass gates and the wire.
XMWBN web WE_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMWBP web WE_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRS0AP RSEL0_B sae1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMRS0BP RSEL0_B web VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRS0CP RSEL0_B a4b VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRS0AN RSEL0_B sae1 nrs0a VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRS0BN nrs0a web nrs0b VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRS0CN nrs0b a4b VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRS1AP RSEL1_B sae1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMRS1BP RSEL1_B web VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRS1CP RSEL1_B A4_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRS1AN RSEL1_B sae1 nrs1a VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRS1BN nrs1a web nrs1b VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRS1CN nrs1b A4_L VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Search margin: MRG rises two gates after precharge lets go, on search reads
* only, and kicks each slice's expected-high sense input down by the margin
XMMD1N mgd1 PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMMD1P mgd1 PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMMD2N mgd2 mgd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMMD2P mgd2 mgd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMMG1N mrg_b mgd2 nmg VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMMG2N nmg MARGIN_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMMG1P mrg_b mgd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMMG2P mrg_b MARGIN_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
* MRG: sixteen kick-gate inputs and the wire, about 35 fF
XMMGON MRG mrg_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMMGOP MRG mrg_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends
