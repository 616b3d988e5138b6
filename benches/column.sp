* column: one column written with 0 and 1 and read back
.include $ROOT/spice/bitcell.spice

Vdd vdd 0 {vdd}

* Cycles of 10 ns, access in the first 4 ns: read, write 0, read, write 1, read.
* Inputs change during precharge and reach the blocks through kit buffers. The
* wordline falls before WEN and precharge. WEN rises after the wordline is up,
* so write_ns holds the driver and the cell only.
Vpre pre_in 0 PULSE(0 {vdd} 0 50p 50p 4n 10n)
Vwl wl_in 0 PULSE(0 {vdd} 0.1n 50p 50p 3.3n 10n)
Vsae sae_in 0 PWL(0 0 1.05n 0 1.1n {vdd} 4n {vdd} 4.05n 0
+ 21.05n 0 21.1n {vdd} 24n {vdd} 24.05n 0
+ 41.05n 0 41.1n {vdd} 44n {vdd} 44.05n 0)
Vwen wen_in 0 PWL(0 0 10.7n 0 10.75n {vdd} 13.8n {vdd} 13.85n 0
+ 30.7n 0 30.75n {vdd} 33.8n {vdd} 33.85n 0)
Vd d_in 0 PWL(0 0 25n 0 25.05n {vdd})
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
Xbwl wl_in 0 0 vdd vdd wl sky130_fd_sc_hd__buf_8
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xbws0 wen_in 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbws1 0 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
* the read mux turns off as SAE rises, as in the top level
Xbrs0 sae_in 0 0 vdd vdd rsel0_b sky130_fd_sc_hd__buf_2
Xbrs1 vdd 0 0 vdd vdd rsel1_b sky130_fd_sc_hd__buf_2
Xbd d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* the other 15 cells of the row and its wire
Cwl wl 0 230f

* column 0 holds the cell, column 1 is idle
Xcell bl0 blb0 wl cq cqb vdd 0 bitcell
Cbl0 bl0 0 14f
Cblb0 blb0 0 14f
Cbl1 bl1 0 14f
Cblb1 blb1 0 14f
Xpre0 bl0 blb0 pre_b vdd 0 precharge
Xpre1 bl1 blb1 pre_b vdd 0 precharge
Xmux bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 pre_b vdd 0 column_mux
Xwd d wen wbl wblb vdd 0 write_driver
Xsa sbl sblb sae dout vdd 0 sense_amp

* Q load
Xql dout 0 0 vdd vdd dload sky130_fd_sc_hd__inv_1
Cq dout 0 10f

* cell holds 1, output latch starts at 0
.ic v(cq)={vdd} v(cqb)=0 v(xsa.l)=0 v(xsa.lb)={vdd}

.save v(wen) v(sae) v(cq) v(dout) v(bl0) v(blb0) v(sbl) v(sblb)
.tran 10p 50n

* writes: WEN to the cell's Q
.meas tran write0 trig v(wen) val={vdd/2} rise=1 targ v(cq) val={vdd/2} fall=1
.meas tran write1 trig v(wen) val={vdd/2} rise=2 targ v(cq) val={vdd/2} rise=1
.meas tran write_ns param='max(write0, write1)*1e9'

* reads: Q after SAE has fallen, and the cell undisturbed
.meas tran read1a find v(dout) at=9.5n
.meas tran read0 find v(dout) at=29.5n
.meas tran read1b find v(dout) at=49.5n
.meas tran cell1a find v(cq) at=9.5n
.meas tran cell0 find v(cq) at=29.5n
.meas tran cell1b find v(cq) at=49.5n
.meas tran read_ok param='(read1a > vdd/2) * (read0 < vdd/2) * (read1b > vdd/2) * (cell1a > vdd/2) * (cell0 < vdd/2) * (cell1b > vdd/2)'

* first read: bitline split at SAE, and the dip of the high bitline after it
* while the wordline is still up
.meas tran split find par('v(bl0)-v(blb0)') when v(sae)={vdd/2} rise=1
.meas tran split_mv param='split*1000'
.meas tran split_sense find par('v(sbl)-v(sblb)') when v(sae)={vdd/2} rise=1
.meas tran split_sense_mv param='split_sense*1000'
.meas tran bl_sae find v(bl0) when v(sae)={vdd/2} rise=1
.meas tran bl_min min v(bl0) from=1n to=3.3n
.meas tran kickback_mv param='(bl_sae - bl_min)*1000'
.end
