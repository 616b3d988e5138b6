* replica_column: trimmed replica bitline that times sense-enable
.subckt replica_column RWLEN PRE_B TRIM0 TRIM1 TRIM2 RBL RDONE VDD VSS

* replica precharge, as a column's bitline pull-up
XMPRE RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* trim inverters
XMT0N t0b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT0P t0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMT1N t1b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT1P t1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMT2N t2b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT2P t2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMT3N t0 t0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT3P t0 t0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMT4N t1 t1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT4P t1 t1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMT5N t2 t2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMT5P t2 t2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* thermometer decode, static: group g is on while code <= its limit
* ena: code 0, nine cells
XMEA1N ena t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMEA2N ena t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMEA3N ena t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMEA1P nea1 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMEA2P nea2 t1 nea1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMEA3P ena t2 nea2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* en7: code <= 1
XME71N en7 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME72N en7 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME71P ne7 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME72P en7 t2 ne7 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* en6: code <= 2, not (t1 and t0, or t2)
XME61N ne6 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME62N en6 t0 ne6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME63N en6 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME61P pe6 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME62P pe6 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME63P en6 t2 pe6 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* en5: code <= 3 is t2b
* en4: code <= 4, not ((t1 or t0) and t2)
XME41N ne4 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME42N ne4 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME43N en4 t2 ne4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME41P pe4 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME42P en4 t0 pe4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME43P en4 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* en3: code <= 5
XME31N en3 t2 ne3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME32N ne3 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME31P en3 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME32P en3 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
* en2: code <= 6
XME21N en2 t2 ne21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME22N ne21 t1 ne22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME23N ne22 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XME21P en2 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME22P en2 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XME23P en2 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* replica wordline drivers: the row driver's NAND3 and three inverters, scaled to load
* group a carries nine cells (18 access gates, about 130 fF), the others one cell each
* group a
XMRaP0 rwla_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaP1 rwla_b ena VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaP2 rwla_b ena VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaN0 rwla_b RWLEN nra1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaN1 nra1 ena nra2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaN2 nra2 ena VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMRaD1N rwla_1 rwla_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.4 ps=2.4
XMRaD1P rwla_1 rwla_b VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.61 as=0.61 pd=4.8 ps=4.8
XMRaD2N rwla_2 rwla_1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMRaD2P rwla_2 rwla_1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.8 ps=9.8
XMRaD3N rwla rwla_2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMRaD3P rwla rwla_2 VDD VDD sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.22 as=5.22 pd=36.6 ps=36.6
* group 1
XMR1P0 rwl1_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1P1 rwl1_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1P2 rwl1_b VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1N0 rwl1_b RWLEN nr11 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1N1 nr11 VDD nr12 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1N2 nr12 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1D1N rwl1_1 rwl1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR1D1P rwl1_1 rwl1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1D2N rwl1_2 rwl1_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR1D2P rwl1_2 rwl1_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR1D3N rwl1 rwl1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR1D3P rwl1 rwl1_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 2
XMR2P0 rwl2_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2P1 rwl2_b en2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2P2 rwl2_b en2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2N0 rwl2_b RWLEN nr21 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2N1 nr21 en2 nr22 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2N2 nr22 en2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2D1N rwl2_1 rwl2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR2D1P rwl2_1 rwl2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2D2N rwl2_2 rwl2_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR2D2P rwl2_2 rwl2_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR2D3N rwl2 rwl2_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR2D3P rwl2 rwl2_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 3
XMR3P0 rwl3_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3P1 rwl3_b en3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3P2 rwl3_b en3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3N0 rwl3_b RWLEN nr31 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3N1 nr31 en3 nr32 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3N2 nr32 en3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3D1N rwl3_1 rwl3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR3D1P rwl3_1 rwl3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3D2N rwl3_2 rwl3_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR3D2P rwl3_2 rwl3_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR3D3N rwl3 rwl3_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR3D3P rwl3 rwl3_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 4
XMR4P0 rwl4_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4P1 rwl4_b en4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4P2 rwl4_b en4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4N0 rwl4_b RWLEN nr41 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4N1 nr41 en4 nr42 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4N2 nr42 en4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4D1N rwl4_1 rwl4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR4D1P rwl4_1 rwl4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4D2N rwl4_2 rwl4_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR4D2P rwl4_2 rwl4_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR4D3N rwl4 rwl4_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR4D3P rwl4 rwl4_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 5
XMR5P0 rwl5_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5P1 rwl5_b t2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5P2 rwl5_b t2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5N0 rwl5_b RWLEN nr51 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5N1 nr51 t2b nr52 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5N2 nr52 t2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5D1N rwl5_1 rwl5_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR5D1P rwl5_1 rwl5_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5D2N rwl5_2 rwl5_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR5D2P rwl5_2 rwl5_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR5D3N rwl5 rwl5_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR5D3P rwl5 rwl5_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 6
XMR6P0 rwl6_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6P1 rwl6_b en6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6P2 rwl6_b en6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6N0 rwl6_b RWLEN nr61 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6N1 nr61 en6 nr62 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6N2 nr62 en6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6D1N rwl6_1 rwl6_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR6D1P rwl6_1 rwl6_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6D2N rwl6_2 rwl6_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR6D2P rwl6_2 rwl6_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR6D3N rwl6 rwl6_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR6D3P rwl6 rwl6_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2
* group 7
XMR7P0 rwl7_b RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7P1 rwl7_b en7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7P2 rwl7_b en7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7N0 rwl7_b RWLEN nr71 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7N1 nr71 en7 nr72 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7N2 nr72 en7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7D1N rwl7_1 rwl7_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR7D1P rwl7_1 rwl7_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7D2N rwl7_2 rwl7_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR7D2P rwl7_2 rwl7_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
XMR7D3N rwl7 rwl7_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.8 ps=1.8
XMR7D3P rwl7 rwl7_2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.2 ps=4.2

* replica cells: each holds a 0 on the RBL side (QB tied high) and reads like a row cell
* RBLB side sits at VDD, so only RBL is discharged
Xcell0 RBL VDD rwla rq0 VDD VDD VSS bitcell
Xcell1 RBL VDD rwla rq1 VDD VDD VSS bitcell
Xcell2 RBL VDD rwla rq2 VDD VDD VSS bitcell
Xcell3 RBL VDD rwla rq3 VDD VDD VSS bitcell
Xcell4 RBL VDD rwla rq4 VDD VDD VSS bitcell
Xcell5 RBL VDD rwla rq5 VDD VDD VSS bitcell
Xcell6 RBL VDD rwla rq6 VDD VDD VSS bitcell
Xcell7 RBL VDD rwla rq7 VDD VDD VSS bitcell
Xcell8 RBL VDD rwla rq8 VDD VDD VSS bitcell
Xcell9 RBL VDD rwl1 rq9 VDD VDD VSS bitcell
Xcell10 RBL VDD rwl2 rq10 VDD VDD VSS bitcell
Xcell11 RBL VDD rwl3 rq11 VDD VDD VSS bitcell
Xcell12 RBL VDD rwl4 rq12 VDD VDD VSS bitcell
Xcell13 RBL VDD rwl5 rq13 VDD VDD VSS bitcell
Xcell14 RBL VDD rwl6 rq14 VDD VDD VSS bitcell
Xcell15 RBL VDD rwl7 rq15 VDD VDD VSS bitcell

* detector: nfet-heavy, trips near 0.8 V at 1.8 V
XMDETN RDONE RBL VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMDETP RDONE RBL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
.ends
