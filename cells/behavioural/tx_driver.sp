* tx_driver, behavioural stand-in: 6 mA steered by the input, 20 ps edges
.subckt tx_driver inp inn padp padn ib en vdd vss
Rib ib vss 15k
Bsteer s vss V = tanh((v(inp)-v(inn))/0.1) * (v(en) > 0.35 ? 1 : 0)
Rs s sf 1k
Cs sf vss 12f
BGp padp vss I = 3m*(1 - v(sf)) * (v(en) > 0.35 ? 1 : 0)
BGn padn vss I = 3m*(1 + v(sf)) * (v(en) > 0.35 ? 1 : 0)
Rtp vdd padp {50*res_scale}
Rtn vdd padn {50*res_scale}
Cpp padp vss {150f*cap_scale}
Cpn padn vss {150f*cap_scale}
.ends tx_driver
