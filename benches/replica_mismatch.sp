* replica_mismatch: replica bitline delay at code 4 and one cell's read current, for the Monte Carlo
.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/replica_column.spice

* The replica wordline enable rises 2 ns after precharge turns off, and the
* delay runs from RWLEN to RDONE at VDD/2. The cell reads a 0 onto a bitline
* held at VDD, with its wordline high.
Vdd vdd 0 {vdd}
Vpre pre_in 0 PWL(0 0 1n 0 1.05n {vdd})
Vrwl rwl_in 0 PWL(0 0 3n 0 3.05n {vdd})
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
Xbrwl rwl_in 0 0 vdd vdd rwlen sky130_fd_sc_hd__buf_2
Xbt0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbt1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbt2 vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xrep rwlen pre_b trim0 trim1 trim2 rbl rdone vdd 0 replica_column
Crbl rbl 0 9f
* RDONE drives the SAE latch's NAND input and the replica's own feedback
* inverter in the macro; a kit inverter stands in for the latch input
Xrdone rdone 0 0 vdd vdd rdone_b sky130_fd_sc_hd__inv_1

Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell bl blb vdd q qb vdd 0 bitcell
.ic v(q)=0 v(qb)={vdd}

.tran 5p 8n 0 10p
.meas tran t_rwlen when v(rwlen)={vdd/2} rise=1
.meas tran t_rdone when v(rdone)={vdd/2} rise=1
.meas tran replica_ps param='(t_rdone - t_rwlen) * 1e12'
.meas tran cell_ua find i(vbl) at=7n
.meas tran cell_q find v(q) at=7n
.meas tran cell_read_ua param='-cell_ua * 1e6'
.end
