* snm: read static noise margin of the bitcell from its butterfly curves
.include $ROOT/spice/bitcell.spice

* Both half-curves are taken in the 45-degree rotated frame, so the lobe
* height is a plain difference of two node voltages (Seevinck's method).
* Xa gives QB = f(Q), Xb gives Q = f(QB), each with wordline and bitlines at VDD.
Vdd vdd 0 {vdd}
Vu u 0 0

Xa vdd vdd vdd qa qba vdd 0 bitcell
Ba qa 0 v = v(qba) + 1.41421356*v(u)

Xb vdd vdd vdd qb qbb vdd 0 bitcell
Bb qbb 0 v = v(qb) - 1.41421356*v(u)

* lobe height
Bd d 0 v = (v(qa) + v(qba) - v(qb) - v(qbb))/1.41421356

.save v(d) v(qa) v(qba) v(qb) v(qbb)
.dc Vu -1.41 1.41 0.002

.meas dc lobe_a max v(d) from={-vdd*0.70710678} to={vdd*0.70710678}
.meas dc lobe_b_neg min v(d) from={-vdd*0.70710678} to={vdd*0.70710678}
.meas dc read_snm_mv param='min(lobe_a, -lobe_b_neg)/1.41421356*1000'
.end
