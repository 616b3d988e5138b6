* precharge: bitline pull-ups and equaliser
.subckt precharge BL BLB PRE_B VDD VSS
* pull-ups: minimum, 20 fF up from 0 V in under 1 ns at ss, and
* the lightest load on PRE_B
XMP1 BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP2 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* equaliser: minimum
XMP3 BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
