* clkdiv2, behavioural stand-in: toggles on each rising edge of ck, reset to q = 0
.subckt clkdiv2 ck ckb q qb rst vdd vss
BGm vss m I = v(rst) > 0.35 ? 1m*(v(vdd) - v(m)) : (v(ck) < 0.35 ? 1m*(v(vdd) - v(s) - v(m)) : 0)
BGs vss s I = v(rst) > 0.35 ? -1m*v(s) : (v(ck) > 0.35 ? 1m*(v(m) - v(s)) : 0)
Cm m vss 5f
Cs s vss 5f
Bq q vss V = v(s) > 0.35 ? v(vdd) : 0
Bqb qb vss V = v(s) > 0.35 ? 0 : v(vdd)
.ends clkdiv2
