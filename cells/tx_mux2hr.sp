* tx_mux2hr: last 2:1 stage at 6 GHz with true and complement outputs
.subckt tx_mux2hr d0 d1 ck ckb q qb vdd vss

* d1 retiming latch, transparent while ck is low
N1 d1 ckb la vss nmos_lvt l=20n nfin=2  $ latch has half a period, light input load
N2 d1 ck la vdd pmos_lvt l=20n nfin=2  $ as N1
N3 lb la vss vss nmos_lvt l=20n nfin=4  $ drives a select gate at the ck edge
N4 lb la vdd vdd pmos_lvt l=20n nfin=4  $ as N3
N5 lt lb vss vss nmos_lvt l=20n nfin=4  $ true copy for the qb side, same drive as N3
N6 lt lb vdd vdd pmos_lvt l=20n nfin=4  $ as N5
N7 lt ck la vss nmos_lvt l=20n nfin=1  $ keeper gate, on while ck is high
N8 lt ckb la vdd pmos_lvt l=20n nfin=1  $ keeper gate

* d0 in both polarities, same drive as the latch side
N9 d0b d0 vss vss nmos_lvt l=20n nfin=4  $ as N3
N10 d0b d0 vdd vdd pmos_lvt l=20n nfin=4  $ as N3
N11 d0t d0b vss vss nmos_lvt l=20n nfin=4  $ as N3
N12 d0t d0b vdd vdd pmos_lvt l=20n nfin=4  $ as N3

* true side: m takes d0b while ck is low and lb while ck is high
N13 d0b ckb m vss nmos_lvt l=20n nfin=4  $ sets the output edge from the ck edge
N14 d0b ck m vdd pmos_lvt l=20n nfin=4  $ as N13
N15 lb ck m vss nmos_lvt l=20n nfin=4  $ mirror of N13 so both UIs match
N16 lb ckb m vdd pmos_lvt l=20n nfin=4  $ as N15

* complement side, the same gates on d0t and lt
N17 d0t ckb mb vss nmos_lvt l=20n nfin=4  $ equal to N13
N18 d0t ck mb vdd pmos_lvt l=20n nfin=4  $ as N17
N19 lt ck mb vss nmos_lvt l=20n nfin=4  $ equal to N15
N20 lt ckb mb vdd pmos_lvt l=20n nfin=4  $ as N19

* outputs
N21 q m vss vss nmos_lvt l=20n nfin=6  $ drives the driver's first predriver stage
N22 q m vdd vdd pmos_lvt l=20n nfin=6  $ as N21
N23 qb mb vss vss nmos_lvt l=20n nfin=6  $ as N21
N24 qb mb vdd vdd pmos_lvt l=20n nfin=6  $ as N21

* wire load
Cw_la la vss {wire_cap}
Cw_lb lb vss {wire_cap}
Cw_lt lt vss {wire_cap}
Cw_d0b d0b vss {wire_cap}
Cw_d0t d0t vss {wire_cap}
Cw_m m vss {wire_cap}
Cw_mb mb vss {wire_cap}
Cw_q q vss {wire_cap}
Cw_qb qb vss {wire_cap}
.ends tx_mux2hr
