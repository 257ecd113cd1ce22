* rx_demux, behavioural stand-in: q0 at the rising edge, q1 at the falling edge, both shown after the rising edge
.subckt rx_demux d ck ckb q0 q1 vdd vss
BGm0 vss m0 I = v(ck) < 0.35 ? 1m*(v(d) - v(m0)) : 0
BGs0 vss s0 I = v(ck) > 0.35 ? 1m*(v(m0) - v(s0)) : 0
BGm1 vss m1 I = v(ck) > 0.35 ? 1m*(v(d) - v(m1)) : 0
BGs1 vss s1 I = v(ck) < 0.35 ? 1m*(v(m1) - v(s1)) : 0
BGr1 vss r1 I = v(ck) > 0.35 ? 1m*(v(s1) - v(r1)) : 0
Cm0 m0 vss 5f
Cs0 s0 vss 5f
Cm1 m1 vss 5f
Cs1 s1 vss 5f
Cr1 r1 vss 5f
Bq0 q0 vss V = v(s0) > 0.35 ? v(vdd) : 0
Bq1 q1 vss V = v(r1) > 0.35 ? v(vdd) : 0
.ends rx_demux
