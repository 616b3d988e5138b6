* sense_amp: StrongARM latch, NAND output latch and Q driver
.subckt sense_amp SBL SBLB SAE Q VDD VSS
* tail: half the former 2 um, DA and DB still fall within SAE's own rise at ss
XM0 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* Input pair: 1 um2 a side, sigma(Vth) near 4 mV. Each side is two halves so
* that the layout can place them in a common-centroid quad.
XM1A DA SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.36 ad=0.41 as=0.41 pd=3.4 ps=3.4
XM1B DA SBL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.36 ad=0.41 as=0.41 pd=3.4 ps=3.4
XM2A DB SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.36 ad=0.41 as=0.41 pd=3.4 ps=3.4
XM2B DB SBLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.36 ad=0.41 as=0.41 pd=3.4 ps=3.4

* Cross-coupled nfets: their offset counts about 0.6x at the input. At 1 um
* they took the offset sigma to 18 mV at sf, at 2 um to 10 mV; 2.5 um keeps
* it under 10 mV at every corner for five sixths of the former 3 um.
XM3 OA OB DA VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6
XM4 OB OA DB VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6

* cross-coupled pfets: wider ones only slow OA and OB
XM5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XM6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* reset while SAE is low: minimum, there are nanoseconds for it
XM7 OA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM8 OB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM9 DA SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM10 DB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Buffer OA and OB before the output latch. A NAND input tied straight to OA
* loads it by the latch state, which gave 7 mV of hysteresis. Small, so OA and
* OB carry about 1.3 um of gate each.
XM11 OA1 OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XM12 OA1 OA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM13 OA2 OA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XM14 OA2 OA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM15 OB1 OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XM16 OB1 OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM17 OB2 OB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XM18 OB2 OB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output latch: L = nand(OA2, LB), LB = nand(OB2, L), drives one inverter
XM19 L OA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM20 L LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM21 L LB NL VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM22 NL OA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM23 LB OB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM24 LB L VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM25 LB L NLB VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XM26 NLB OB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8

* Q driver: a kit inverter and 10 fF of pin wire
XM27 QI L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XM28 QI L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XM29 Q QI VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XM30 Q QI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends
