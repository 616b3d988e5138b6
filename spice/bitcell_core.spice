* bitcell_core: cross-coupled storage pair of the six-transistor cell
.subckt bitcell_core Q QB VDD VSS
* pull-downs: 0.55/0.15 against the 0.42/2.0 access device keeps the read
* SNM near 540 mV at tt and 435 mV at sf (snm bench), well over 150 mV
XMN1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMN2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
* pull-ups: l=1.0 cuts their off current at ff 85 C (design review R9) and
* leaves them weak enough for the write driver to flip the cell at sf
XMP1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
