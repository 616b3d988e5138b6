* model_control: clock to replica wordline, detector, SAE and row wordline at every trim code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/timing_control.spice
.include @ROOT@/spice/replica_column.spice

* Nine 10 ns read cycles at row 0: a first at code 0 to settle the latches,
* then codes 0 to 7. The code changes in the middle of each precharge.
@PORTS@
Vdd vdd 0 {vdd}
Vclk clk_in 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Vt0 t0_in 0 PWL(0 0 19.5n 0 19.55n {vdd} 29.5n {vdd} 29.55n 0 39.5n 0 39.55n {vdd} 49.5n {vdd} 49.55n 0
+ 59.5n 0 59.55n {vdd} 69.5n {vdd} 69.55n 0 79.5n 0 79.55n {vdd})
Vt1 t1_in 0 PWL(0 0 29.5n 0 29.55n {vdd} 49.5n {vdd} 49.55n 0 69.5n 0 69.55n {vdd})
Vt2 t2_in 0 PWL(0 0 49.5n 0 49.55n {vdd})
Xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbt0 t0_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 t1_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 t2_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2

* CE high, a read of column 0 without the margin; the latched inputs are tied
Xtc clk vdd 0 0 0 rdone pre_b latch_g latch_gb wlen rwlen sae wen rsel0_b rsel1_b wsel0 wsel1 mrg vdd 0
+ timing_control
Cwlen wlen 0 10f
Xdec 0 0 0 0 wlen rdone wld0 wld1 wld2 wld3 wld4 wld5 wld6 wld7 wld8 wld9 wld10 wld11 wld12 wld13 wld14 wld15
+ vdd 0 row_decoder
Xrep rwlen pre_b trim0 trim1 trim2 rbl rdone vdd 0 replica_column
Crbl rbl 0 9f

* Every control line runs along the eight slices as in the macro, 25 ohm a
* slice, and each tap carries one slice's input capacitance on that port
* from the AC run of the extracted slice (model_ports). Row 0's wordline
* carries all eight slices at its far end; the other rows stay low.
Rwl0 wld0 wl0 100
Cwld0 wld0 0 2f
Cwl0 wl0 0 {8 * c_wl0}

Cpre_b pre_b 0 3f
Rpre_b0 pre_b pre_b_0 25
Cpre_b0 pre_b_0 0 {c_pre_b}
Rpre_b1 pre_b_0 pre_b_1 25
Cpre_b1 pre_b_1 0 {c_pre_b}
Rpre_b2 pre_b_1 pre_b_2 25
Cpre_b2 pre_b_2 0 {c_pre_b}
Rpre_b3 pre_b_2 pre_b_3 25
Cpre_b3 pre_b_3 0 {c_pre_b}
Rpre_b4 pre_b_3 pre_b_4 25
Cpre_b4 pre_b_4 0 {c_pre_b}
Rpre_b5 pre_b_4 pre_b_5 25
Cpre_b5 pre_b_5 0 {c_pre_b}
Rpre_b6 pre_b_5 pre_b_6 25
Cpre_b6 pre_b_6 0 {c_pre_b}
Rpre_b7 pre_b_6 pre_b_7 25
Cpre_b7 pre_b_7 0 {c_pre_b}

Cwen wen 0 3f
Rwen0 wen wen_0 25
Cwen0 wen_0 0 {c_wen}
Rwen1 wen_0 wen_1 25
Cwen1 wen_1 0 {c_wen}
Rwen2 wen_1 wen_2 25
Cwen2 wen_2 0 {c_wen}
Rwen3 wen_2 wen_3 25
Cwen3 wen_3 0 {c_wen}
Rwen4 wen_3 wen_4 25
Cwen4 wen_4 0 {c_wen}
Rwen5 wen_4 wen_5 25
Cwen5 wen_5 0 {c_wen}
Rwen6 wen_5 wen_6 25
Cwen6 wen_6 0 {c_wen}
Rwen7 wen_6 wen_7 25
Cwen7 wen_7 0 {c_wen}

Crsel0_b rsel0_b 0 3f
Rrsel0_b0 rsel0_b rsel0_b_0 25
Crsel0_b0 rsel0_b_0 0 {c_rsel0_b}
Rrsel0_b1 rsel0_b_0 rsel0_b_1 25
Crsel0_b1 rsel0_b_1 0 {c_rsel0_b}
Rrsel0_b2 rsel0_b_1 rsel0_b_2 25
Crsel0_b2 rsel0_b_2 0 {c_rsel0_b}
Rrsel0_b3 rsel0_b_2 rsel0_b_3 25
Crsel0_b3 rsel0_b_3 0 {c_rsel0_b}
Rrsel0_b4 rsel0_b_3 rsel0_b_4 25
Crsel0_b4 rsel0_b_4 0 {c_rsel0_b}
Rrsel0_b5 rsel0_b_4 rsel0_b_5 25
Crsel0_b5 rsel0_b_5 0 {c_rsel0_b}
Rrsel0_b6 rsel0_b_5 rsel0_b_6 25
Crsel0_b6 rsel0_b_6 0 {c_rsel0_b}
Rrsel0_b7 rsel0_b_6 rsel0_b_7 25
Crsel0_b7 rsel0_b_7 0 {c_rsel0_b}

Crsel1_b rsel1_b 0 3f
Rrsel1_b0 rsel1_b rsel1_b_0 25
Crsel1_b0 rsel1_b_0 0 {c_rsel1_b}
Rrsel1_b1 rsel1_b_0 rsel1_b_1 25
Crsel1_b1 rsel1_b_1 0 {c_rsel1_b}
Rrsel1_b2 rsel1_b_1 rsel1_b_2 25
Crsel1_b2 rsel1_b_2 0 {c_rsel1_b}
Rrsel1_b3 rsel1_b_2 rsel1_b_3 25
Crsel1_b3 rsel1_b_3 0 {c_rsel1_b}
Rrsel1_b4 rsel1_b_3 rsel1_b_4 25
Crsel1_b4 rsel1_b_4 0 {c_rsel1_b}
Rrsel1_b5 rsel1_b_4 rsel1_b_5 25
Crsel1_b5 rsel1_b_5 0 {c_rsel1_b}
Rrsel1_b6 rsel1_b_5 rsel1_b_6 25
Crsel1_b6 rsel1_b_6 0 {c_rsel1_b}
Rrsel1_b7 rsel1_b_6 rsel1_b_7 25
Crsel1_b7 rsel1_b_7 0 {c_rsel1_b}

Cwsel0 wsel0 0 3f
Rwsel00 wsel0 wsel0_0 25
Cwsel00 wsel0_0 0 {c_wsel0}
Rwsel01 wsel0_0 wsel0_1 25
Cwsel01 wsel0_1 0 {c_wsel0}
Rwsel02 wsel0_1 wsel0_2 25
Cwsel02 wsel0_2 0 {c_wsel0}
Rwsel03 wsel0_2 wsel0_3 25
Cwsel03 wsel0_3 0 {c_wsel0}
Rwsel04 wsel0_3 wsel0_4 25
Cwsel04 wsel0_4 0 {c_wsel0}
Rwsel05 wsel0_4 wsel0_5 25
Cwsel05 wsel0_5 0 {c_wsel0}
Rwsel06 wsel0_5 wsel0_6 25
Cwsel06 wsel0_6 0 {c_wsel0}
Rwsel07 wsel0_6 wsel0_7 25
Cwsel07 wsel0_7 0 {c_wsel0}

Cwsel1 wsel1 0 3f
Rwsel10 wsel1 wsel1_0 25
Cwsel10 wsel1_0 0 {c_wsel1}
Rwsel11 wsel1_0 wsel1_1 25
Cwsel11 wsel1_1 0 {c_wsel1}
Rwsel12 wsel1_1 wsel1_2 25
Cwsel12 wsel1_2 0 {c_wsel1}
Rwsel13 wsel1_2 wsel1_3 25
Cwsel13 wsel1_3 0 {c_wsel1}
Rwsel14 wsel1_3 wsel1_4 25
Cwsel14 wsel1_4 0 {c_wsel1}
Rwsel15 wsel1_4 wsel1_5 25
Cwsel15 wsel1_5 0 {c_wsel1}
Rwsel16 wsel1_5 wsel1_6 25
Cwsel16 wsel1_6 0 {c_wsel1}
Rwsel17 wsel1_6 wsel1_7 25
Cwsel17 wsel1_7 0 {c_wsel1}

Cmrg mrg 0 3f
Rmrg0 mrg mrg_0 25
Cmrg0 mrg_0 0 {c_mrg}
Rmrg1 mrg_0 mrg_1 25
Cmrg1 mrg_1 0 {c_mrg}
Rmrg2 mrg_1 mrg_2 25
Cmrg2 mrg_2 0 {c_mrg}
Rmrg3 mrg_2 mrg_3 25
Cmrg3 mrg_3 0 {c_mrg}
Rmrg4 mrg_3 mrg_4 25
Cmrg4 mrg_4 0 {c_mrg}
Rmrg5 mrg_4 mrg_5 25
Cmrg5 mrg_5 0 {c_mrg}
Rmrg6 mrg_5 mrg_6 25
Cmrg6 mrg_6 0 {c_mrg}
Rmrg7 mrg_6 mrg_7 25
Cmrg7 mrg_7 0 {c_mrg}

Csae sae 0 3f
Rsae0 sae sae_0 25
Csae0 sae_0 0 {c_sae}
Rsae1 sae_0 sae_1 25
Csae1 sae_1 0 {c_sae}
Rsae2 sae_1 sae_2 25
Csae2 sae_2 0 {c_sae}
Rsae3 sae_2 sae_3 25
Csae3 sae_3 0 {c_sae}
Rsae4 sae_3 sae_4 25
Csae4 sae_4 0 {c_sae}
Rsae5 sae_4 sae_5 25
Csae5 sae_5 0 {c_sae}
Rsae6 sae_5 sae_6 25
Csae6 sae_6 0 {c_sae}
Rsae7 sae_6 sae_7 25
Csae7 sae_7 0 {c_sae}

* device bypass: a third less CPU, edges within 0.2 ps
.option method=gear bypass=1
.control
set num_threads=1
save v(clk) v(xrep.rwl) v(rdone) v(sae_7) v(wl0)
tran 10p 92n 0 20p
set wr_singlescale
set wr_vecnames
wrdata model_control.dat v(clk) v(xrep.rwl) v(rdone) v(sae_7) v(wl0)
.endc
.end
