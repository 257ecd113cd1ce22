* tx_mux2: 2:1 serialiser stage, q = d0 while ck is low and d1 (retimed) while ck is high
.subckt tx_mux2 d0 d1 ck ckb q vdd vss

* d1 retiming latch, transparent while ck is low
N1 d1 ckb la vss nmos_lvt l=20n nfin=2  $ latch has half a period, light input load
N2 d1 ck la vdd pmos_lvt l=20n nfin=2  $ as N1
N3 lb la vss vss nmos_lvt l=20n nfin=3  $ drives the select gate at the ck edge
N4 lb la vdd vdd pmos_lvt l=20n nfin=3  $ as N3
N5 lk lb vss vss nmos_lvt l=20n nfin=1  $ keeper, minimum size
N6 lk lb vdd vdd pmos_lvt l=20n nfin=1  $ keeper
N7 lk ck la vss nmos_lvt l=20n nfin=1  $ keeper gate, on while ck is high
N8 lk ckb la vdd pmos_lvt l=20n nfin=1  $ keeper gate

* d0 inverted to match lb
N9 d0b d0 vss vss nmos_lvt l=20n nfin=3  $ same drive as N3
N10 d0b d0 vdd vdd pmos_lvt l=20n nfin=3  $ as N9

* select gates: m takes d0b while ck is low and lb while ck is high
N11 d0b ckb m vss nmos_lvt l=20n nfin=3  $ sets the output edge from the ck edge
N12 d0b ck m vdd pmos_lvt l=20n nfin=3  $ as N11
N13 lb ck m vss nmos_lvt l=20n nfin=3  $ mirror of N11 so both halves match
N14 lb ckb m vdd pmos_lvt l=20n nfin=3  $ as N13

* output
N15 q m vss vss nmos_lvt l=20n nfin=4  $ next stage data input plus wire, edges under 25 ps
N16 q m vdd vdd pmos_lvt l=20n nfin=4  $ as N15

* wire load
Cw_la la vss {wire_cap}
Cw_lb lb vss {wire_cap}
Cw_lk lk vss {wire_cap}
Cw_d0b d0b vss {wire_cap}
Cw_m m vss {wire_cap}
Cw_q q vss {wire_cap}
.ends tx_mux2
