* replica_column: trimmed replica bitline that times sense-enable
.subckt replica_column RWLEN PRE_B TRIM0 TRIM1 TRIM2 RBL RDONE VDD VSS

* precharge: up to 150 fF with every trim load on, restored in under 2 ns at ss
XMPRE RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.6 ps=3.6

* Replica wordline driver: a NAND3 and an output stage, scaled from the row's
* 32 access gates and wire to nine gates and a short wire. RDONE drops the
* replica wordline, so RBL stops soon after the detector trips.
XMRI1N rdone_b RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMRI1P rdone_b RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRP0 rwl_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMRP1 rwl_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMRP2 rwl_b rdone_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.35 as=0.35 pd=3.0 ps=3.0
XMRN0 rwl_b RWLEN rwl_s1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMRN1 rwl_s1 VDD rwl_s2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMRN2 rwl_s2 rdone_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
* Driver: a NOR2 of rwl_b and RDONE, so RDONE drops RWL in one gate. Through
* the NAND alone RWL fell about 150 ps after the detector tripped, and RBL ran
* on to ground at every code (236 mV under it at code 0, tt). Its pfets are
* stacked at twice the former 2.6 um to keep the wordline's rise.
XMRDN RWL rwl_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMRSTOP RWL RDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Clamp: at code 0 RBL is at ground before RWL falls, and the access
* devices' channel charge then took it 170 mV under. RDONE holds it at VSS.
* PRE_B is in series, so the clamp and the detector cannot hold RBL low
* against the precharge.
XMRCL RBL RDONE ncl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRCL2 ncl PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRDP RWL rwl_b nrwl VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 ad=1.51 as=1.51 pd=11.0 ps=11.0
XMRSP nrwl RDONE VDD VDD sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 ad=1.51 as=1.51 pd=11.0 ps=11.0

* Nine replica cells read a 0 onto RBL: each core has QB tied high, so Q sits
* low and the access device sinks a row cell's read current. Nine cells on a
* code step of two thirds of a row bitline give a step of about VDD/27.
XC0 rq0 VDD VDD VSS bitcell_core
XC1 rq1 VDD VDD VSS bitcell_core
XC2 rq2 VDD VDD VSS bitcell_core
XC3 rq3 VDD VDD VSS bitcell_core
XC4 rq4 VDD VDD VSS bitcell_core
XC5 rq5 VDD VDD VSS bitcell_core
XC6 rq6 VDD VDD VSS bitcell_core
XC7 rq7 VDD VDD VSS bitcell_core
XC8 rq8 VDD VDD VSS bitcell_core
XMA0 RBL RWL rq0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA1 RBL RWL rq1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA2 RBL RWL rq2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA3 RBL RWL rq3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA4 RBL RWL rq4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA5 RBL RWL rq5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA6 RBL RWL rq6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA7 RBL RWL rq7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMA8 RBL RWL rq8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* the other seven rows: access drains with their wordline grounded, as on a column
XMD9 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD10 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD11 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD12 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD13 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD14 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMD15 RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Trim loads: TRIM0, 1 and 2 add one, two and four loads of about two thirds
* of a row bitline to RBL, so the split grows by about the same step at every
* code, about 25 mV at tt at the sense inputs of the macro. Each load is a MIM capacitor
* whose bottom plate is grounded by an nfet when its bit is set and tied to RBL
* by a pfet when it is clear, so an unused load carries no charge and no switch
* junction sits on RBL. Each nfet keeps its RC under 8 ps.
XCT0 RBL bp0 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XMT0N bp0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMT0P bp0 TRIM0 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCT1A RBL bp1 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XCT1B RBL bp1 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XMT1N bp1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMT1P bp1 TRIM1 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCT2A RBL bp2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XCT2B RBL bp2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XCT2C RBL bp2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XCT2D RBL bp2 sky130_fd_pr__cap_mim_m3_1 w=2.14 l=2.14
XMT2N bp2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMT2P bp2 TRIM2 RBL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Detector: skewed to trip near 1.1 V at 1.8 V, so that RDONE, which drives
* the fire gate, the wordline stop, the clamp and the row decoder's cut (about 20 fF),
* rises before RBL reaches ground at code 0, where it falls about 16 mV/ps.
XMDETN RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMDETP RDONE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6
.ends
