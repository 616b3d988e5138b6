* bitcell_core: cross-coupled storage pair of the six-transistor cell
.subckt bitcell_core Q QB VDD VSS
* pull-downs
XMN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* pull-ups
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
