* margin: search-read offset against the expected bit on the sense inputs
.subckt margin D MRG SBL SBLB VDD VSS

* expected bit and its complement
XMIN db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMIP db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* kick drivers: the side that should stay high falls when MRG rises
XMA1N kick D nka VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2N nka MRG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA1P kick D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2P kick MRG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB1N kickb db nkb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB2N nkb MRG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB1P kickb db VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMB2P kickb MRG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Couplers: an nfet with source and drain on the sense node and its gate on
* the kick node stays out of inversion, so only its gate overlap couples, about
* 0.5 fF per um. The kick lands while the mux is on, so it spreads over the
* sense node and the bitline; 2.4 um gives about 47 (ss) to 60 mV (ff) at the
* sense inputs, judged at SAE now that the mux turns off there.
XMCA SBL kick SBL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMCB SBLB kickb SBLB VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.4 ps=5.4
.ends
