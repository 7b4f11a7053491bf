trsd_1 released from R=S=1 after a write of OP1, with R last by the model's window, written apart from char's decks
* OP1 is written from the operating point with R=1 S=0, S rises at 5 ns, R=S=1 holds for 15 ns, S falls
* at 20 ns and R falls one model window later. Edges of 31 ps from rail to rail. Each
* output drives invgr_1 and 1 fF. The read is at 221 ns, at least 200 ns after R falls.
.include 'LATCH'
.include 'INVERTER'
.param window=WINDOW
vdd vdd 0 {vdd}
vr r 0 pwl(0 {vdd} {20n+window} {vdd} {20.031n+window} 0)
vs s 0 pwl(0 0 5n 0 5.031n {vdd} 20n {vdd} 20.031n 0)
xlatch r s q1 q0 vdd 0 trsd_1
xload1 q1 y1 vdd 0 invgr_1
xload0 q0 y0 vdd 0 invgr_1
c1 q1 0 1f
c0 q0 0 1f
.tran 10p 222n 0 50p
.meas tran q1 find v(q1) at=221n
.meas tran q0 find v(q0) at=221n
.meas tran g1 find v(xlatch.g1) at=221n
.meas tran g0 find v(xlatch.g0) at=221n
.end
