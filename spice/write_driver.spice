* write_driver: gated pull-downs with cross-coupled pull-ups
.subckt write_driver D WEN WBL WBLB VDD VSS
* data inverter: drives one 2 um gate
XMDN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMDP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* WBL pull-down, D = 0: three nfets in series with the pass device,
* so 2 um each takes 14 fF to 0.1 V in under 200 ps at sf
XMN1 WBL WEN N1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMN2 N1 DB VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* WBLB pull-down, D = 1
XMN3 WBLB WEN N2 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMN4 N2 D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* cross-coupled pull-ups: hold the other bitline high during the write
XMP1 WBL WBLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMP2 WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* Hold both outputs high while WEN is low. Left floating, the low side of the
* last write was pulled below ground by the falling WEN.
XMP3 WBL WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP4 WBLB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
