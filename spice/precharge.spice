* precharge: bitline pull-ups and equaliser
.subckt precharge BL BLB PRE_B VDD VSS
* pull-ups: 14 fF up 1.6 V in under 1 ns at ss
XMP1 BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMP2 BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* equaliser: minimum, the pull-ups do the restore
XMP3 BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
