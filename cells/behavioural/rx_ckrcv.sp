* rx_ckrcv, behavioural stand-in: terminated legs, limiting amplifier, vref network
.subckt rx_ckrcv padp padn ck ckb vref ib en vdd vss
Rib ib vss 15k
Rtp vdd padp {50*res_scale}
Rtn vdd padn {50*res_scale}
Cpp padp vss {150f*cap_scale}
Cpn padn vss {150f*cap_scale}
Rvp padp vref {10k*res_scale}
Rvn padn vref {10k*res_scale}
Cv vref vss {2p*cap_scale}
Blim l vss V = tanh((v(padp)-v(padn))/0.01)
Rl l lf 1k
Cl lf vss 8f
Bck ck vss V = 0.35 + 0.35*tanh(v(lf)*5)
Bckb ckb vss V = 0.35 - 0.35*tanh(v(lf)*5)
.ends rx_ckrcv
