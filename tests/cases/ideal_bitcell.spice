* Ideal bitcell for testing the SNM measurement: two tanh inverters with
* thresholds tq (input Q) and tqb (input QB); bitline, wordline and supply pins unused.
.subckt bitcell BL BLB WL Q QB VDD VSS tq=0.9 tqb=0.9
Bqb qbi 0 v = 0.9*(1 - tanh(1000*(v(q) - tq)))
Rqb qbi QB 1
Bq qi 0 v = 0.9*(1 - tanh(1000*(v(qb) - tqb)))
Rq qi Q 1
.ends
