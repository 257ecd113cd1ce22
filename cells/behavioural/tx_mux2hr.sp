* tx_mux2hr, behavioural stand-in with true and complement outputs
.subckt tx_mux2hr d0 d1 ck ckb q qb vdd vss
BGl vss l I = v(ck) > 0.35 ? 1m*(v(d1) - v(l)) : 0
Cl l vss 5f
Bq qi vss V = v(ck) > 0.35 ? v(d0) : v(l)
Bqb qbi vss V = v(vdd) - v(qi)
Rq qi q 1k
Cq q vss 5f
Rqb qbi qb 1k
Cqb qb vss 5f
.ends tx_mux2hr
