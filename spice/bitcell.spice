* bitcell: storage pair with its two access devices
.subckt bitcell BL BLB WL Q QB VDD VSS
Xcore Q QB VDD VSS bitcell_core
* access pair: l=0.5 keeps the channel charge that kicks the bitline small and
* the wordline light, and the 4.4 cell ratio keeps the read SNM high
XMA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
