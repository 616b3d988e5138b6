* column_mux: 2:1 read and write pass devices
.subckt column_mux BL0 BLB0 BL1 BLB1 SBL SBLB WBL WBLB RSEL0_B RSEL1_B WSEL0 WSEL1 PRE_B VDD VSS
* Read pass, column 0. The sense input lags its falling bitline by the pass
* device's RC times the bitline's slope, and the mux now turns off as SAE
* rises, so that lag is all the latch sees. At 3 um the sense inputs carry
* about half the bitline split at SAE on the macro (0.4 at ss); at 1.5 um
* they carried a quarter to a third.
XMR0 BL0 RSEL0_B SBL VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMR0B BLB0 RSEL0_B SBLB VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* read pass, column 1
XMR1 BL1 RSEL1_B SBL VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
XMR1B BLB1 RSEL1_B SBLB VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
* write pass, column 0: 1.5 um, in series with the driver's 2 um pair
XMW0 WBL WSEL0 BL0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMW0B WBLB WSEL0 BLB0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
* write pass, column 1
XMW1 WBL WSEL1 BL1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
XMW1B WBLB WSEL1 BLB1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6
* Sense-input precharge: holds SBL and SBLB at VDD while the mux is off
* in precharge, so the pass devices' turn-off before a write cannot lift them
XMPS SBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMPSB SBLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
