* tx_mux2, behavioural stand-in: d0 while ck is high, d1 (retimed) while ck is low
.subckt tx_mux2 d0 d1 ck ckb q vdd vss
BGl vss l I = v(ck) > 0.35 ? 1m*(v(d1) - v(l)) : 0
Cl l vss 5f
Bq qi vss V = v(ck) > 0.35 ? v(d0) : v(l)
Rq qi q 1k
Cq q vss 5f
.ends tx_mux2
