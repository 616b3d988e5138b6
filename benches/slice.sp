* slice: the drawn bitslice with its 32 cores, written and read in rows 0 and 15
.include $ROOT/spice/bitcell_core.spice

Vdd vdd 0 {vdd}

* Sixteen 10 ns cycles, access while PRE_B is high in the first half. Each of
* the four cells (row 0 and 15, columns 0 and 1) is written with the
* complement of its start state, read, written back and read again:
*   cycles 0-3 row 0 col 0, 4-7 row 0 col 1, 8-11 row 15 col 0, 12-15 row 15 col 1
* Cycle k starts at 5 + 10k ns. The wordline falls before WEN and precharge.
* A read column select goes low with the precharge before its read and high
* as SAE rises, so the latch kicks nothing back onto the bitlines. Cycle 16
* measures the bitline capacitance. Cycles 17 to 21 read row 15 again, a 0 in
* column 1 and a 1 in column 0 in turn, with D at the expected bit: 17 to 19
* plain, 20 and 21 as search reads, with MRG raised just after PRE_B as the
* timing control does. Cycles 18 and 20, and 19 and 21, have the same
* history, which the sense amplifier's reset would otherwise bring into the
* margin.
Vpre pre_in 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Vwl0 wl0_in 0 PULSE(0 {vdd} 5.2n 50p 50p 3.75n 10n 8)
Vwl15 wl15_in wl15_margin PULSE(0 {vdd} 85.2n 50p 50p 3.75n 10n 8)
Vwl15m wl15_margin 0 PULSE(0 {vdd} 175.2n 50p 50p 3.75n 10n 5)
Vwen wen_in 0 PULSE(0 {vdd} 5.6n 50p 50p 3.75n 20n 8)
Vsae sae_in sae_margin PULSE(0 {vdd} 15.55n 50p 50p 4.4n 20n 8)
Vsaem sae_margin 0 PULSE(0 {vdd} 175.55n 50p 50p 4.4n 10n 5)
Vws0 ws0_in 0 PWL(0 0 5.6n 0 5.65n {vdd} 9.4n {vdd} 9.45n 0 25.6n 0 25.65n {vdd} 29.4n {vdd} 29.45n 0
+ 85.6n 0 85.65n {vdd} 89.4n {vdd} 89.45n 0 105.6n 0 105.65n {vdd} 109.4n {vdd} 109.45n 0)
Vws1 ws1_in 0 PWL(0 0 45.6n 0 45.65n {vdd} 49.4n {vdd} 49.45n 0 65.6n 0 65.65n {vdd} 69.4n {vdd} 69.45n 0
+ 125.6n 0 125.65n {vdd} 129.4n {vdd} 129.45n 0 145.6n 0 145.65n {vdd} 149.4n {vdd} 149.45n 0)
Vrs0 rs0_in 0 PWL(0 {vdd} 10n {vdd} 10.05n 0 15.55n 0 15.6n {vdd} 30n {vdd} 30.05n 0 35.55n 0 35.6n {vdd}
+ 90n {vdd} 90.05n 0 95.55n 0 95.6n {vdd} 110n {vdd} 110.05n 0 115.55n 0 115.6n {vdd}
+ 180n {vdd} 180.05n 0 185.55n 0 185.6n {vdd} 200n {vdd} 200.05n 0 205.55n 0 205.6n {vdd})
Vrs1 rs1_in 0 PWL(0 {vdd} 50n {vdd} 50.05n 0 55.55n 0 55.6n {vdd} 70n {vdd} 70.05n 0 75.55n 0 75.6n {vdd}
+ 130n {vdd} 130.05n 0 135.55n 0 135.6n {vdd} 150n {vdd} 150.05n 0 155.55n 0 155.6n {vdd}
+ 170n {vdd} 170.05n 0 175.55n 0 175.6n {vdd} 190n {vdd} 190.05n 0 195.55n 0 195.6n {vdd}
+ 210n {vdd} 210.05n 0 215.55n 0 215.6n {vdd})
* written data 1 0 0 1 0 1 1 0, set during the precharge before each write,
* then the expected bit of each read from cycle 17
Vd d_in 0 PWL(0 0 2n 0 2.05n {vdd} 22n {vdd} 22.05n 0 62n 0 62.05n {vdd} 82n {vdd} 82.05n 0
+ 102n 0 102.05n {vdd} 142n {vdd} 142.05n 0 182n 0 182.05n {vdd} 192n {vdd} 192.05n 0
+ 202n 0 202.05n {vdd} 212n {vdd} 212.05n 0)
* MRG low through the function test, high in the two search reads
Vmrg mrg_in 0 PULSE(0 {vdd} 205.1n 50p 50p 4.9n 10n 2)

* every input through a kit buffer
Xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
Xbwl0 wl0_in 0 0 vdd vdd wl0_drv sky130_fd_sc_hd__buf_8
Xbwl15 wl15_in 0 0 vdd vdd wl15_drv sky130_fd_sc_hd__buf_8
Xbwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
Xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
Xbws0 ws0_in 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Xbws1 ws1_in 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
Xbrs0 rs0_in 0 0 vdd vdd rsel0_b sky130_fd_sc_hd__buf_2
Xbrs1 rs1_in 0 0 vdd vdd rsel1_b sky130_fd_sc_hd__buf_2
Xbd d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
Xbmrg mrg_in 0 0 vdd vdd mrg sky130_fd_sc_hd__buf_2

* Wordline load: the wire of the row (100 ohm, 10 fF) and the other seven
* slices' 28 access gates at about 2 fF each, lumped at the far end with this one.
Rwl0 wl0_drv wl0 100
Cwl0a wl0_drv 0 5f
Cwl0b wl0 0 61f
Rwl15 wl15_drv wl15 100
Cwl15a wl15_drv 0 5f
Cwl15b wl15 0 61f

Xslice bl0 blb0 bl1 blb1 sbl sblb
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ cq0_0 cqb0_0 cq0_1 cqb0_1 cq1_0 cqb1_0 cq1_1 cqb1_1 cq2_0 cqb2_0 cq2_1 cqb2_1 cq3_0 cqb3_0 cq3_1 cqb3_1
+ cq4_0 cqb4_0 cq4_1 cqb4_1 cq5_0 cqb5_0 cq5_1 cqb5_1 cq6_0 cqb6_0 cq6_1 cqb6_1 cq7_0 cqb7_0 cq7_1 cqb7_1
+ cq8_0 cqb8_0 cq8_1 cqb8_1 cq9_0 cqb9_0 cq9_1 cqb9_1 cq10_0 cqb10_0 cq10_1 cqb10_1 cq11_0 cqb11_0 cq11_1 cqb11_1
+ cq12_0 cqb12_0 cq12_1 cqb12_1 cq13_0 cqb13_0 cq13_1 cqb13_1 cq14_0 cqb14_0 cq14_1 cqb14_1 cq15_0 cqb15_0 cq15_1 cqb15_1
+ pre_b wen rsel0_b rsel1_b wsel0 wsel1 sae mrg d q vdd 0 bitslice

* storage cores, row r and column c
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

* Q load
Xql q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_1
Cq q 0 10f

* Bitline capacitance: in cycle 16 precharge is off, every wordline and pass
* gate is off and BL0 floats near VDD (PRE_B's edge lifts it by up to 0.1 V).
* This sink draws 3 uA from it for 1 ns, after 1 ns without, so C = 3 fC over
* the extra drop, with the leakage drift of the first nanosecond taken off.
Ibl bl0 0 PWL(0 0 167n 0 167.01n 3u 168n 3u 168.01n 0)

* cells start as a checkerboard, row r and column c holding (r + c) mod 2
.ic v(cq0_0)=0 v(cqb0_0)={vdd} v(cq0_1)={vdd} v(cqb0_1)=0 v(cq1_0)={vdd} v(cqb1_0)=0 v(cq1_1)=0 v(cqb1_1)={vdd}
.ic v(cq2_0)=0 v(cqb2_0)={vdd} v(cq2_1)={vdd} v(cqb2_1)=0 v(cq3_0)={vdd} v(cqb3_0)=0 v(cq3_1)=0 v(cqb3_1)={vdd}
.ic v(cq4_0)=0 v(cqb4_0)={vdd} v(cq4_1)={vdd} v(cqb4_1)=0 v(cq5_0)={vdd} v(cqb5_0)=0 v(cq5_1)=0 v(cqb5_1)={vdd}
.ic v(cq6_0)=0 v(cqb6_0)={vdd} v(cq6_1)={vdd} v(cqb6_1)=0 v(cq7_0)={vdd} v(cqb7_0)=0 v(cq7_1)=0 v(cqb7_1)={vdd}
.ic v(cq8_0)=0 v(cqb8_0)={vdd} v(cq8_1)={vdd} v(cqb8_1)=0 v(cq9_0)={vdd} v(cqb9_0)=0 v(cq9_1)=0 v(cqb9_1)={vdd}
.ic v(cq10_0)=0 v(cqb10_0)={vdd} v(cq10_1)={vdd} v(cqb10_1)=0 v(cq11_0)={vdd} v(cqb11_0)=0 v(cq11_1)=0 v(cqb11_1)={vdd}
.ic v(cq12_0)=0 v(cqb12_0)={vdd} v(cq12_1)={vdd} v(cqb12_1)=0 v(cq13_0)={vdd} v(cqb13_0)=0 v(cq13_1)=0 v(cqb13_1)={vdd}
.ic v(cq14_0)=0 v(cqb14_0)={vdd} v(cq14_1)={vdd} v(cqb14_1)=0 v(cq15_0)={vdd} v(cqb15_0)=0 v(cq15_1)=0 v(cqb15_1)={vdd}

.save v(q) v(cq0_0) v(cq0_1) v(cq15_0) v(cq15_1) v(bl0) v(blb0) v(bl1) v(blb1) v(sbl) v(sblb) v(sae)
.tran 10p 216n 0 20p

* reads: Q near the end of each read cycle, long after SAE has fallen
.meas tran r1 find v(q) at=24.5n
.meas tran r3 find v(q) at=44.5n
.meas tran r5 find v(q) at=64.5n
.meas tran r7 find v(q) at=84.5n
.meas tran r9 find v(q) at=104.5n
.meas tran r11 find v(q) at=124.5n
.meas tran r13 find v(q) at=144.5n
.meas tran r15 find v(q) at=164.5n

* writes: the cell near the end of each write cycle
.meas tran w0 find v(cq0_0) at=14.5n
.meas tran w2 find v(cq0_0) at=34.5n
.meas tran w4 find v(cq0_1) at=54.5n
.meas tran w6 find v(cq0_1) at=74.5n
.meas tran w8 find v(cq15_0) at=94.5n
.meas tran w10 find v(cq15_0) at=114.5n
.meas tran w12 find v(cq15_1) at=134.5n
.meas tran w14 find v(cq15_1) at=154.5n

* Each cell still holds its start state when its turn comes, so the accesses
* to the other column of its row disturbed nothing; the count includes these.
.meas tran h0 find v(cq0_0) at=5n
.meas tran h4 find v(cq0_1) at=45n
.meas tran h8 find v(cq15_0) at=85n
.meas tran h12 find v(cq15_1) at=125n

.meas tran failures param='(r1 < vdd/2) + (r3 > vdd/2) + (r5 > vdd/2) + (r7 < vdd/2)
+ + (r9 > vdd/2) + (r11 < vdd/2) + (r13 < vdd/2) + (r15 > vdd/2)
+ + (w0 < vdd/2) + (w2 > vdd/2) + (w4 > vdd/2) + (w6 < vdd/2)
+ + (w8 > vdd/2) + (w10 < vdd/2) + (w12 < vdd/2) + (w14 > vdd/2)
+ + (h0 > vdd/2) + (h4 < vdd/2) + (h8 < vdd/2) + (h12 > vdd/2)'

* smallest bitline split at SAE over the eight reads
.meas tran s1 find par('abs(v(bl0)-v(blb0))') when v(sae)={vdd/2} rise=1
.meas tran s2 find par('abs(v(bl0)-v(blb0))') when v(sae)={vdd/2} rise=2
.meas tran s3 find par('abs(v(bl1)-v(blb1))') when v(sae)={vdd/2} rise=3
.meas tran s4 find par('abs(v(bl1)-v(blb1))') when v(sae)={vdd/2} rise=4
.meas tran s5 find par('abs(v(bl0)-v(blb0))') when v(sae)={vdd/2} rise=5
.meas tran s6 find par('abs(v(bl0)-v(blb0))') when v(sae)={vdd/2} rise=6
.meas tran s7 find par('abs(v(bl1)-v(blb1))') when v(sae)={vdd/2} rise=7
.meas tran s8 find par('abs(v(bl1)-v(blb1))') when v(sae)={vdd/2} rise=8
.meas tran split_mv param='min(min(min(s1, s2), min(s3, s4)), min(min(s5, s6), min(s7, s8)))*1000'

.meas tran bl_a find v(bl0) at=166n
.meas tran bl_b find v(bl0) at=167n
.meas tran bl_c find v(bl0) at=168n
.meas tran bitline_ff param='3e-6 * 1e-9 / ((bl_b - bl_c) - (bl_a - bl_b)) * 1e15'

* Search margin: the split on the sense inputs at SAE in a plain read less
* that of the same read with MRG, for the kick on SBL (a 1, cycles 18 and 20)
* and on SBLB (a 0, cycles 19 and 21), SAE's rises 10 to 13.
.meas tran plain_one find par('v(sbl)-v(sblb)') when v(sae)={vdd/2} rise=10
.meas tran search_one find par('v(sbl)-v(sblb)') when v(sae)={vdd/2} rise=12
.meas tran plain_zero find par('v(sblb)-v(sbl)') when v(sae)={vdd/2} rise=11
.meas tran search_zero find par('v(sblb)-v(sbl)') when v(sae)={vdd/2} rise=13
.meas tran margin_sbl_mv param='(plain_one - search_one)*1000'
.meas tran margin_sblb_mv param='(plain_zero - search_zero)*1000'
.meas tran margin_mv param='min(margin_sbl_mv, margin_sblb_mv)'
.end
