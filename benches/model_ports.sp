* model_ports: input capacitance of the extracted slice on each control port
.include @HEADER@
.include @NETLIST@

* Each port sits at its idle level, as between reads, and takes a 1 MHz
* probe in turn; C is the probe current over 2 pi f.
Vdd vdd 0 {vdd}
Vpre_b pre_b 0 dc 0 ac 0
Vwen wen 0 dc 0 ac 0
Vrsel0_b rsel0_b 0 dc {vdd} ac 0
Vrsel1_b rsel1_b 0 dc {vdd} ac 0
Vwsel0 wsel0 0 dc 0 ac 0
Vwsel1 wsel1 0 dc 0 ac 0
Vsae sae 0 dc 0 ac 0
Vmrg mrg 0 dc 0 ac 0
Vwl0 wl0 0 dc 0 ac 0
Vd d 0 0
Vwl15 wl15 0 0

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

.control
set num_threads=1
alter vpre_b acmag=1
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_pre_b = -imag(i(vpre_b)) / (2 * pi * 1e6) * 1e15
echo c_pre_b = $&c_pre_b
alter vpre_b acmag=0
alter vwen acmag=1
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_wen = -imag(i(vwen)) / (2 * pi * 1e6) * 1e15
echo c_wen = $&c_wen
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=1
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_rsel0_b = -imag(i(vrsel0_b)) / (2 * pi * 1e6) * 1e15
echo c_rsel0_b = $&c_rsel0_b
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=1
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_rsel1_b = -imag(i(vrsel1_b)) / (2 * pi * 1e6) * 1e15
echo c_rsel1_b = $&c_rsel1_b
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=1
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_wsel0 = -imag(i(vwsel0)) / (2 * pi * 1e6) * 1e15
echo c_wsel0 = $&c_wsel0
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=1
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_wsel1 = -imag(i(vwsel1)) / (2 * pi * 1e6) * 1e15
echo c_wsel1 = $&c_wsel1
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=1
alter vmrg acmag=0
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_sae = -imag(i(vsae)) / (2 * pi * 1e6) * 1e15
echo c_sae = $&c_sae
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=1
alter vwl0 acmag=0
ac lin 1 1e6 1e6
let c_mrg = -imag(i(vmrg)) / (2 * pi * 1e6) * 1e15
echo c_mrg = $&c_mrg
alter vpre_b acmag=0
alter vwen acmag=0
alter vrsel0_b acmag=0
alter vrsel1_b acmag=0
alter vwsel0 acmag=0
alter vwsel1 acmag=0
alter vsae acmag=0
alter vmrg acmag=0
alter vwl0 acmag=1
ac lin 1 1e6 1e6
let c_wl0 = -imag(i(vwl0)) / (2 * pi * 1e6) * 1e15
echo c_wl0 = $&c_wl0
.endc
.end
