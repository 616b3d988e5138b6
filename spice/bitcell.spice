* bitcell: storage pair with its two access devices
.subckt bitcell BL BLB WL Q QB VDD VSS
Xcore Q QB VDD VSS bitcell_core
* access pair: w=0.42 l=2.0 aims the read current at 15 to 30 uA on a 12 to
* 16 fF bitline (design review R5) and raises the read SNM
XMA1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
