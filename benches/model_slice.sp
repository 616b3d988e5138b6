* model_slice: bitline development, sense resolution and margin of the extracted slice
.include @HEADER@
.include @NETLIST@

* Six 10 ns reads, access from 5 + 10k ns: rows 0 and 15 of column 0 hold 0
* and 1, so Q toggles on every read. Reads 0 and 1 fire SAE d1 after the
* wordline's buffer, reads 2 and 3 d2 after it, and reads 4 and 5 repeat 2
* and 3 with MRG raised and D at the expected bit.
.param d1=@D1@ d2=@D2@
@PORTS@
Vdd vdd 0 {vdd}

Vpre pre_in 0 PULSE(0 {vdd} 5n 50p 50p 4.9n 10n)
Vwl0 wl0_in 0 PWL(0 0 5.2n 0 5.25n {vdd} {5.45n+d1} {vdd} {5.5n+d1} 0
+ 25.2n 0 25.25n {vdd} {25.45n+d2} {vdd} {25.5n+d2} 0
+ 45.2n 0 45.25n {vdd} {45.45n+d2} {vdd} {45.5n+d2} 0)
Vwl15 wl15_in 0 PWL(0 0 15.2n 0 15.25n {vdd} {15.45n+d1} {vdd} {15.5n+d1} 0
+ 35.2n 0 35.25n {vdd} {35.45n+d2} {vdd} {35.5n+d2} 0
+ 55.2n 0 55.25n {vdd} {55.45n+d2} {vdd} {55.5n+d2} 0)
Vsae sae_in 0 PWL(0 0 {5.2n+d1} 0 {5.25n+d1} {vdd} 9.5n {vdd} 9.55n 0
+ {15.2n+d1} 0 {15.25n+d1} {vdd} 19.5n {vdd} 19.55n 0
+ {25.2n+d2} 0 {25.25n+d2} {vdd} 29.5n {vdd} 29.55n 0
+ {35.2n+d2} 0 {35.25n+d2} {vdd} 39.5n {vdd} 39.55n 0
+ {45.2n+d2} 0 {45.25n+d2} {vdd} 49.5n {vdd} 49.55n 0
+ {55.2n+d2} 0 {55.25n+d2} {vdd} 59.5n {vdd} 59.55n 0)
* read mux on from mid-precharge until SAE
Vrs0 rs0_in 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 {5.2n+d1} 0 {5.25n+d1} {vdd}
+ 11n {vdd} 11.05n 0 {15.2n+d1} 0 {15.25n+d1} {vdd}
+ 21n {vdd} 21.05n 0 {25.2n+d2} 0 {25.25n+d2} {vdd}
+ 31n {vdd} 31.05n 0 {35.2n+d2} 0 {35.25n+d2} {vdd}
+ 41n {vdd} 41.05n 0 {45.2n+d2} 0 {45.25n+d2} {vdd}
+ 51n {vdd} 51.05n 0 {55.2n+d2} 0 {55.25n+d2} {vdd})
Vd d_in 0 PWL(0 0 52n 0 52.05n {vdd})
Vmrg mrg_in 0 PWL(0 0 45.1n 0 45.15n {vdd} 49.9n {vdd} 49.95n 0 55.1n 0 55.15n {vdd} 59.9n {vdd} 59.95n 0)

* every input through a kit buffer
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
Xbwl0 wl0_in 0 0 vdd vdd wl0_drv sky130_fd_sc_hd__buf_8
Xbwl15 wl15_in 0 0 vdd vdd wl15_drv sky130_fd_sc_hd__buf_8
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbrs0 rs0_in 0 0 vdd vdd rsel0_b sky130_fd_sc_hd__buf_2
Xbrs1 vdd 0 0 vdd vdd rsel1_b sky130_fd_sc_hd__buf_2
Xbd d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xbmrg mrg_in 0 0 vdd vdd mrg sky130_fd_sc_hd__buf_2
Xbwen 0 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xbws0 0 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbws1 0 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2

* wordline wire as in the macro, with the other seven slices' input
* capacitance on that port from the ports deck
Rwl0 wl0_drv wl0 100
Cwl0a wl0_drv 0 2f
Cwl0b wl0 0 {7 * c_wl0}
Rwl15 wl15_drv wl15 100
Cwl15a wl15_drv 0 2f
Cwl15b wl15 0 {7 * c_wl0}

Xslice bl0 blb0 bl1 blb1 sbl sblb
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ cq0_0 cqb0_0 cq0_1 cqb0_1 cq1_0 cqb1_0 cq1_1 cqb1_1 cq2_0 cqb2_0 cq2_1 cqb2_1 cq3_0 cqb3_0 cq3_1 cqb3_1
+ cq4_0 cqb4_0 cq4_1 cqb4_1 cq5_0 cqb5_0 cq5_1 cqb5_1 cq6_0 cqb6_0 cq6_1 cqb6_1 cq7_0 cqb7_0 cq7_1 cqb7_1
+ cq8_0 cqb8_0 cq8_1 cqb8_1 cq9_0 cqb9_0 cq9_1 cqb9_1 cq10_0 cqb10_0 cq10_1 cqb10_1 cq11_0 cqb11_0 cq11_1 cqb11_1
+ cq12_0 cqb12_0 cq12_1 cqb12_1 cq13_0 cqb13_0 cq13_1 cqb13_1 cq14_0 cqb14_0 cq14_1 cqb14_1 cq15_0 cqb15_0 cq15_1 cqb15_1
+ pre_b wen rsel0_b rsel1_b wsel0 wsel1 sae mrg d q vdd 0 bitslice

Xc0_0 cq0_0 cqb0_0 vdd 0 bitcell_core
Xc0_1 cq0_1 cqb0_1 vdd 0 bitcell_core
Xc1_0 cq1_0 cqb1_0 vdd 0 bitcell_core
Xc1_1 cq1_1 cqb1_1 vdd 0 bitcell_core
Xc2_0 cq2_0 cqb2_0 vdd 0 bitcell_core
Xc2_1 cq2_1 cqb2_1 vdd 0 bitcell_core
Xc3_0 cq3_0 cqb3_0 vdd 0 bitcell_core
Xc3_1 cq3_1 cqb3_1 vdd 0 bitcell_core
Xc4_0 cq4_0 cqb4_0 vdd 0 bitcell_core
Xc4_1 cq4_1 cqb4_1 vdd 0 bitcell_core
Xc5_0 cq5_0 cqb5_0 vdd 0 bitcell_core
Xc5_1 cq5_1 cqb5_1 vdd 0 bitcell_core
Xc6_0 cq6_0 cqb6_0 vdd 0 bitcell_core
Xc6_1 cq6_1 cqb6_1 vdd 0 bitcell_core
Xc7_0 cq7_0 cqb7_0 vdd 0 bitcell_core
Xc7_1 cq7_1 cqb7_1 vdd 0 bitcell_core
Xc8_0 cq8_0 cqb8_0 vdd 0 bitcell_core
Xc8_1 cq8_1 cqb8_1 vdd 0 bitcell_core
Xc9_0 cq9_0 cqb9_0 vdd 0 bitcell_core
Xc9_1 cq9_1 cqb9_1 vdd 0 bitcell_core
Xc10_0 cq10_0 cqb10_0 vdd 0 bitcell_core
Xc10_1 cq10_1 cqb10_1 vdd 0 bitcell_core
Xc11_0 cq11_0 cqb11_0 vdd 0 bitcell_core
Xc11_1 cq11_1 cqb11_1 vdd 0 bitcell_core
Xc12_0 cq12_0 cqb12_0 vdd 0 bitcell_core
Xc12_1 cq12_1 cqb12_1 vdd 0 bitcell_core
Xc13_0 cq13_0 cqb13_0 vdd 0 bitcell_core
Xc13_1 cq13_1 cqb13_1 vdd 0 bitcell_core
Xc14_0 cq14_0 cqb14_0 vdd 0 bitcell_core
Xc14_1 cq14_1 cqb14_1 vdd 0 bitcell_core
Xc15_0 cq15_0 cqb15_0 vdd 0 bitcell_core
Xc15_1 cq15_1 cqb15_1 vdd 0 bitcell_core

* Q load, as on the macro's pins
Xql q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
Cq q 0 10f

* row r and column c hold (r + c) mod 2
.ic v(cq0_0)=0 v(cqb0_0)={vdd} v(cq0_1)={vdd} v(cqb0_1)=0 v(cq1_0)={vdd} v(cqb1_0)=0 v(cq1_1)=0 v(cqb1_1)={vdd}
.ic v(cq2_0)=0 v(cqb2_0)={vdd} v(cq2_1)={vdd} v(cqb2_1)=0 v(cq3_0)={vdd} v(cqb3_0)=0 v(cq3_1)=0 v(cqb3_1)={vdd}
.ic v(cq4_0)=0 v(cqb4_0)={vdd} v(cq4_1)={vdd} v(cqb4_1)=0 v(cq5_0)={vdd} v(cqb5_0)=0 v(cq5_1)=0 v(cqb5_1)={vdd}
.ic v(cq6_0)=0 v(cqb6_0)={vdd} v(cq6_1)={vdd} v(cqb6_1)=0 v(cq7_0)={vdd} v(cqb7_0)=0 v(cq7_1)=0 v(cqb7_1)={vdd}
.ic v(cq8_0)=0 v(cqb8_0)={vdd} v(cq8_1)={vdd} v(cqb8_1)=0 v(cq9_0)={vdd} v(cqb9_0)=0 v(cq9_1)=0 v(cqb9_1)={vdd}
.ic v(cq10_0)=0 v(cqb10_0)={vdd} v(cq10_1)={vdd} v(cqb10_1)=0 v(cq11_0)={vdd} v(cqb11_0)=0 v(cq11_1)=0 v(cqb11_1)={vdd}
.ic v(cq12_0)=0 v(cqb12_0)={vdd} v(cq12_1)={vdd} v(cqb12_1)=0 v(cq13_0)={vdd} v(cqb13_0)=0 v(cq13_1)=0 v(cqb13_1)={vdd}
.ic v(cq14_0)=0 v(cqb14_0)={vdd} v(cq14_1)={vdd} v(cqb14_1)=0 v(cq15_0)={vdd} v(cqb15_0)=0 v(cq15_1)=0 v(cqb15_1)={vdd}

* device bypass: a quarter less CPU, splits within 0.2 mV
.option method=gear bypass=1
.control
set num_threads=1
save v(wl0) v(wl15) v(sae) v(sbl) v(sblb) v(q)
tran 10p 62n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_slice.dat v(wl0) v(wl15) v(sae) v(sbl) v(sblb) v(q)
.endc
.end
