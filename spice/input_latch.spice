* input_latch: transparent while G is high
.subckt input_latch D G GB Q VDD VSS
* pfets at l=0.18: at l=0.15 they leak some 300 times more at ff 85 C

* input inverter, minimum: keeps the load on the controller pin small
XMN1 DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass gate, open while G high and GB low
XMN2 DB G X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 DB GB X VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper inverter, minimum
XMN3 FB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 FB X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clocked feedback, on only while holding, so the pass gate never fights it
XMP4 PFB FB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 X G PFB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 X GB NFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 NFB FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter: 30 fF in about 100 ps at ss
XMN6 Q X VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 Q X VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends
