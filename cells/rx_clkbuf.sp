* rx_clkbuf: phase-trimmed 6 GHz clock buffer with cross-coupled legs and a glitch-free gate
.subckt rx_clkbuf ck ckb p0 p1 p2 p3 p4 p5 clk0 clk180 cku cku_b en vdd vss

* input inverters and first leg merge
* P:N of 4:3 in the input stage and its cross pair makes the merge weigh a leading rising edge
* and a leading falling edge alike, so leg skew does not turn into duty error downstream.
Nin_t_p t0 ck vdd vdd pmos_lvt l=20n nfin=4  $ input: 7 fins keep the load on the shared receiver low
Nin_t_n t0 ck vss vss nmos_lvt l=20n nfin=3  $ P:N 4:3, see above
Nin_c_p c0 ckb vdd vdd pmos_lvt l=20n nfin=4  $ as Nin_t_p
Nin_c_n c0 ckb vss vss nmos_lvt l=20n nfin=3  $ as Nin_t_n
Nxin_t_p t0 c0 vdd vdd pmos_lvt l=20n nfin=2  $ cross pair: half the input inverter, pulls the legs together
Nxin_t_n t0 c0 vss vss nmos_lvt l=20n nfin=2  $ matches the PMOS
Nxin_c_p c0 t0 vdd vdd pmos_lvt l=20n nfin=2  $ as Nxin_t_p
Nxin_c_n c0 t0 vss vss nmos_lvt l=20n nfin=2  $ as Nxin_t_n

* trim stages
* Six equal stages of about 15 ps each keep every node settling within a half period, which
* keeps the delay linear in the switched capacitance.
Ntrim1_t_p t1 t0 vdd vdd pmos_lvt l=20n nfin=8  $ trim driver: about 1.9 ps per fF of load, 15 ps at full code
Ntrim1_t_n t1 t0 vss vss nmos_lvt l=20n nfin=8  $ matches the PMOS
Ntrim2_t_p t2 t1 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim2_t_n t2 t1 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim3_t_p t3 t2 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim3_t_n t3 t2 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim4_t_p t4 t3 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim4_t_n t4 t3 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim5_t_p t5 t4 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim5_t_n t5 t4 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim6_t_p t6 t5 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim6_t_n t6 t5 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim1_c_p c1 c0 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim1_c_n c1 c0 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim2_c_p c2 c1 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim2_c_n c2 c1 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim3_c_p c3 c2 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim3_c_n c3 c2 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim4_c_p c4 c3 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim4_c_n c4 c3 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim5_c_p c5 c4 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim5_c_n c5 c4 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n
Ntrim6_c_p c6 c5 vdd vdd pmos_lvt l=20n nfin=8  $ as Ntrim1_t_p
Ntrim6_c_n c6 c5 vss vss nmos_lvt l=20n nfin=8  $ as Ntrim1_t_n

* switched capacitor banks
* Every code bit owns one capacitor on each of the six stages of both legs, so each bit sees the
* same mix of stage positions and the binary ratios hold at every code. The values are the
* tt calibration of 1.45 ps per LSB; the small ones are larger than their share because the
* wire load on each foot node steals part of them. The switches carry 10 fins per fF, so
* each foot settles in under 1 ps. An open switch leaves the capacitor in series with its foot.
* A 10 MOhm resistor across each capacitor gives the foot a DC level, its stage's mean, at every
* code and with the clock stopped. It is 90 times the smallest capacitor's impedance at 6 GHz,
* so an open bit still adds almost nothing to its stage. With 1 MOhm the operating point of the
* trim bench ran into NaN at ff_cold for some codes.
Cbank_t1_b0 t1 t1_b0 {0.2302f*cap_scale}  $ bit 0: 1/6 of 1 LSB, calibrated
Nsw_t1_b0 t1_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ 10 fins per fF of its capacitor
Rbank_t1_b0 t1 t1_b0 {10meg*res_scale}  $ foot DC level, 10 MOhm
Cbank_t1_b1 t1 t1_b1 {0.3896f*cap_scale}  $ bit 1: 1/6 of 2 LSB, calibrated
Nsw_t1_b1 t1_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ 10 fins per fF of its capacitor
Rbank_t1_b1 t1 t1_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t1_b2 t1 t1_b2 {0.6891f*cap_scale}  $ bit 2: 1/6 of 4 LSB, calibrated
Nsw_t1_b2 t1_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ 10 fins per fF of its capacitor
Rbank_t1_b2 t1 t1_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t1_b3 t1 t1_b3 {1.273f*cap_scale}  $ bit 3: 1/6 of 8 LSB, calibrated
Nsw_t1_b3 t1_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ 10 fins per fF of its capacitor
Rbank_t1_b3 t1 t1_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t1_b4 t1 t1_b4 {2.4208f*cap_scale}  $ bit 4: 1/6 of 16 LSB, calibrated
Nsw_t1_b4 t1_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ 10 fins per fF of its capacitor
Rbank_t1_b4 t1 t1_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t1_b5 t1 t1_b5 {4.7176f*cap_scale}  $ bit 5: 1/6 of 32 LSB, calibrated
Nsw_t1_b5 t1_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ 10 fins per fF of its capacitor
Rbank_t1_b5 t1 t1_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b0 t2 t2_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_t2_b0 t2_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_t2_b0 t2 t2_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b1 t2 t2_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_t2_b1 t2_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_t2_b1 t2 t2_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b2 t2 t2_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_t2_b2 t2_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_t2_b2 t2 t2_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b3 t2 t2_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_t2_b3 t2_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_t2_b3 t2 t2_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b4 t2 t2_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_t2_b4 t2_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_t2_b4 t2 t2_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t2_b5 t2 t2_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_t2_b5 t2_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_t2_b5 t2 t2_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b0 t3 t3_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_t3_b0 t3_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_t3_b0 t3 t3_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b1 t3 t3_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_t3_b1 t3_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_t3_b1 t3 t3_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b2 t3 t3_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_t3_b2 t3_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_t3_b2 t3 t3_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b3 t3 t3_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_t3_b3 t3_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_t3_b3 t3 t3_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b4 t3 t3_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_t3_b4 t3_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_t3_b4 t3 t3_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t3_b5 t3 t3_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_t3_b5 t3_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_t3_b5 t3 t3_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b0 t4 t4_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_t4_b0 t4_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_t4_b0 t4 t4_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b1 t4 t4_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_t4_b1 t4_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_t4_b1 t4 t4_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b2 t4 t4_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_t4_b2 t4_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_t4_b2 t4 t4_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b3 t4 t4_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_t4_b3 t4_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_t4_b3 t4 t4_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b4 t4 t4_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_t4_b4 t4_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_t4_b4 t4 t4_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t4_b5 t4 t4_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_t4_b5 t4_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_t4_b5 t4 t4_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b0 t5 t5_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_t5_b0 t5_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_t5_b0 t5 t5_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b1 t5 t5_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_t5_b1 t5_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_t5_b1 t5 t5_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b2 t5 t5_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_t5_b2 t5_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_t5_b2 t5 t5_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b3 t5 t5_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_t5_b3 t5_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_t5_b3 t5 t5_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b4 t5 t5_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_t5_b4 t5_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_t5_b4 t5 t5_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t5_b5 t5 t5_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_t5_b5 t5_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_t5_b5 t5 t5_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b0 t6 t6_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_t6_b0 t6_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_t6_b0 t6 t6_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b1 t6 t6_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_t6_b1 t6_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_t6_b1 t6 t6_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b2 t6 t6_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_t6_b2 t6_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_t6_b2 t6 t6_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b3 t6 t6_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_t6_b3 t6_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_t6_b3 t6 t6_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b4 t6 t6_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_t6_b4 t6_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_t6_b4 t6 t6_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_t6_b5 t6 t6_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_t6_b5 t6_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_t6_b5 t6 t6_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b0 c1 c1_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c1_b0 c1_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c1_b0 c1 c1_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b1 c1 c1_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c1_b1 c1_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c1_b1 c1 c1_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b2 c1 c1_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c1_b2 c1_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c1_b2 c1 c1_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b3 c1 c1_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c1_b3 c1_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c1_b3 c1 c1_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b4 c1 c1_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c1_b4 c1_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c1_b4 c1 c1_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c1_b5 c1 c1_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c1_b5 c1_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c1_b5 c1 c1_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b0 c2 c2_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c2_b0 c2_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c2_b0 c2 c2_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b1 c2 c2_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c2_b1 c2_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c2_b1 c2 c2_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b2 c2 c2_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c2_b2 c2_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c2_b2 c2 c2_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b3 c2 c2_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c2_b3 c2_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c2_b3 c2 c2_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b4 c2 c2_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c2_b4 c2_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c2_b4 c2 c2_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c2_b5 c2 c2_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c2_b5 c2_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c2_b5 c2 c2_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b0 c3 c3_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c3_b0 c3_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c3_b0 c3 c3_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b1 c3 c3_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c3_b1 c3_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c3_b1 c3 c3_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b2 c3 c3_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c3_b2 c3_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c3_b2 c3 c3_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b3 c3 c3_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c3_b3 c3_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c3_b3 c3 c3_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b4 c3 c3_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c3_b4 c3_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c3_b4 c3 c3_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c3_b5 c3 c3_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c3_b5 c3_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c3_b5 c3 c3_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b0 c4 c4_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c4_b0 c4_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c4_b0 c4 c4_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b1 c4 c4_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c4_b1 c4_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c4_b1 c4 c4_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b2 c4 c4_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c4_b2 c4_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c4_b2 c4 c4_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b3 c4 c4_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c4_b3 c4_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c4_b3 c4 c4_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b4 c4 c4_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c4_b4 c4_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c4_b4 c4 c4_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c4_b5 c4 c4_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c4_b5 c4_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c4_b5 c4 c4_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b0 c5 c5_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c5_b0 c5_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c5_b0 c5 c5_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b1 c5 c5_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c5_b1 c5_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c5_b1 c5 c5_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b2 c5 c5_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c5_b2 c5_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c5_b2 c5 c5_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b3 c5 c5_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c5_b3 c5_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c5_b3 c5 c5_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b4 c5 c5_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c5_b4 c5_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c5_b4 c5 c5_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c5_b5 c5 c5_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c5_b5 c5_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c5_b5 c5 c5_b5 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b0 c6 c6_b0 {0.2302f*cap_scale}  $ as Cbank_t1_b0
Nsw_c6_b0 c6_b0 p0 vss vss nmos_lvt l=20n nfin=2  $ as Nsw_t1_b0
Rbank_c6_b0 c6 c6_b0 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b1 c6 c6_b1 {0.3896f*cap_scale}  $ as Cbank_t1_b1
Nsw_c6_b1 c6_b1 p1 vss vss nmos_lvt l=20n nfin=4  $ as Nsw_t1_b1
Rbank_c6_b1 c6 c6_b1 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b2 c6 c6_b2 {0.6891f*cap_scale}  $ as Cbank_t1_b2
Nsw_c6_b2 c6_b2 p2 vss vss nmos_lvt l=20n nfin=7  $ as Nsw_t1_b2
Rbank_c6_b2 c6 c6_b2 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b3 c6 c6_b3 {1.273f*cap_scale}  $ as Cbank_t1_b3
Nsw_c6_b3 c6_b3 p3 vss vss nmos_lvt l=20n nfin=13  $ as Nsw_t1_b3
Rbank_c6_b3 c6 c6_b3 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b4 c6 c6_b4 {2.4208f*cap_scale}  $ as Cbank_t1_b4
Nsw_c6_b4 c6_b4 p4 vss vss nmos_lvt l=20n nfin=24  $ as Nsw_t1_b4
Rbank_c6_b4 c6 c6_b4 {10meg*res_scale}  $ as Rbank_t1_b0
Cbank_c6_b5 c6 c6_b5 {4.7176f*cap_scale}  $ as Cbank_t1_b5
Nsw_c6_b5 c6_b5 p5 vss vss nmos_lvt l=20n nfin=47  $ as Nsw_t1_b5
Rbank_c6_b5 c6 c6_b5 {10meg*res_scale}  $ as Rbank_t1_b0

* restoring buffers and second leg merge
Nbuf_t_p tx t6 vdd vdd pmos_lvt l=20n nfin=6  $ buffer: sharpens the slow trim edge
Nbuf_t_n tx t6 vss vss nmos_lvt l=20n nfin=6  $ matches the PMOS
Nbuf_c_p cx c6 vdd vdd pmos_lvt l=20n nfin=6  $ as Nbuf_t_p
Nbuf_c_n cx c6 vss vss nmos_lvt l=20n nfin=6  $ as Nbuf_t_n
Nxbuf_t_p tx cx vdd vdd pmos_lvt l=20n nfin=3  $ cross pair: half the buffer
Nxbuf_t_n tx cx vss vss nmos_lvt l=20n nfin=3  $ matches the PMOS
Nxbuf_c_p cx tx vdd vdd pmos_lvt l=20n nfin=3  $ as Nxbuf_t_p
Nxbuf_c_n cx tx vss vss nmos_lvt l=20n nfin=3  $ as Nxbuf_t_n

* ungated divider clocks
Ncku_p cku cx vdd vdd pmos_lvt l=20n nfin=4  $ drives one clkdiv2 clock pair
Ncku_n cku cx vss vss nmos_lvt l=20n nfin=4  $ matches the PMOS
Ncku_b_p cku_b tx vdd vdd pmos_lvt l=20n nfin=4  $ as Ncku_p
Ncku_b_n cku_b tx vss vss nmos_lvt l=20n nfin=4  $ as Ncku_n

* enable synchroniser
* The master samples en while tx is high and the slave passes it on while tx is low, so gate
* changes only in the low half of tx, a full half period before the next rising edge. Both
* latches use transmission gates: a clocked-inverter stack leaves a node between two off
* devices, and at -40 C such a node left the operating point without a solution.
Nmaster_in_n en tx master vss nmos_lvt l=20n nfin=1  $ latch: minimum size, 6 GHz clock load only
Nmaster_in_p en cx master vdd pmos_lvt l=20n nfin=1  $ as above
Nmaster_inv_p master_b master vdd vdd pmos_lvt l=20n nfin=1  $ latch: minimum size
Nmaster_inv_n master_b master vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS
Nmaster_fbinv_p master_fb master_b vdd vdd pmos_lvt l=20n nfin=1  $ latch keeper: minimum size
Nmaster_fbinv_n master_fb master_b vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS
Nmaster_fb_n master_fb cx master vss nmos_lvt l=20n nfin=1  $ latch keeper: minimum size
Nmaster_fb_p master_fb tx master vdd pmos_lvt l=20n nfin=1  $ as above
Nslave_in_n master_b cx slave vss nmos_lvt l=20n nfin=1  $ latch: minimum size
Nslave_in_p master_b tx slave vdd pmos_lvt l=20n nfin=1  $ as above
Nslave_inv_p gate slave vdd vdd pmos_lvt l=20n nfin=1  $ latch: minimum size
Nslave_inv_n gate slave vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS
Nslave_fbinv_p slave_fb gate vdd vdd pmos_lvt l=20n nfin=1  $ latch keeper: minimum size
Nslave_fbinv_n slave_fb gate vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS
Nslave_fb_n slave_fb tx slave vss nmos_lvt l=20n nfin=1  $ latch keeper: minimum size
Nslave_fb_p slave_fb cx slave vdd pmos_lvt l=20n nfin=1  $ as above
Ngate_inv_p gate_b gate vdd vdd pmos_lvt l=20n nfin=1  $ static between clock edges, minimum size
Ngate_inv_n gate_b gate vss vss nmos_lvt l=20n nfin=1  $ matches the PMOS
* The weak pull-down gives the master a defined state at power-up (gate low), so the
* operating point is unique and the outputs start static.
Rstart master vss {1g*res_scale}  $ 0.7 nA, far below the latch drive

* gate
* clk0 = tx and gate, clk180 = cx or not gate. The series devices are twice as wide as the
* single ones, so the stacked and the single edges match and the gate adds no duty error.
Nnand_clk_p nand0 tx vdd vdd pmos_lvt l=20n nfin=10  $ gate: drives the 52 fins of the clk0 output inverter
Nnand_gate_p nand0 gate vdd vdd pmos_lvt l=20n nfin=10  $ as Nnand_clk_p
Nnand_clk_n nand0 tx nand0_mid vss nmos_lvt l=20n nfin=16  $ stacked: 16 against 10 fins matches the single PMOS edge
Nnand_gate_n nand0_mid gate vss vss nmos_lvt l=20n nfin=16  $ as Nnand_clk_n
Nnand_keep nand0_mid gate vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node while gated
Nnor_gate_p nor180_mid gate_b vdd vdd pmos_lvt l=20n nfin=16  $ stacked: 16 against 10 fins matches the single NMOS edge
Nnor_clk_p nor180 cx nor180_mid vdd pmos_lvt l=20n nfin=16  $ as Nnor_gate_p
Nnor_clk_n nor180 cx vss vss nmos_lvt l=20n nfin=10  $ gate: drives the 52 fins of the clk180 output inverter
Nnor_gate_n nor180 gate_b vss vss nmos_lvt l=20n nfin=10  $ as Nnor_clk_n
Nnor_keep nor180_mid gate_b vss vss nmos_lvt l=20n nfin=1  $ holds the stack node while gated

* output drivers and third leg merge
Nout0_p clk0 nand0 vdd vdd pmos_lvt l=20n nfin=26  $ output: 400 fins of CML clock switches and 4 fF of wire, about 25 fF
Nout0_n clk0 nand0 vss vss nmos_lvt l=20n nfin=28  $ 2 fins over the PMOS centre the clk0/clk180 crossings on this load
Nout180_p clk180 nor180 vdd vdd pmos_lvt l=20n nfin=26  $ as Nout0_p
Nout180_n clk180 nor180 vss vss nmos_lvt l=20n nfin=28  $ as Nout0_n
Nxout_0_p clk0 clk180 vdd vdd pmos_lvt l=20n nfin=12  $ cross pair: half the output inverter, holds exact complement
Nxout_0_n clk0 clk180 vss vss nmos_lvt l=20n nfin=12  $ matches the PMOS
Nxout_180_p clk180 clk0 vdd vdd pmos_lvt l=20n nfin=12  $ as Nxout_0_p
Nxout_180_n clk180 clk0 vss vss nmos_lvt l=20n nfin=12  $ as Nxout_0_n

* wire loads
Cw_t0 t0 vss {wire_cap}
Cw_c0 c0 vss {wire_cap}
Cw_t1 t1 vss {wire_cap}
Cw_t2 t2 vss {wire_cap}
Cw_t3 t3 vss {wire_cap}
Cw_t4 t4 vss {wire_cap}
Cw_t5 t5 vss {wire_cap}
Cw_t6 t6 vss {wire_cap}
Cw_c1 c1 vss {wire_cap}
Cw_c2 c2 vss {wire_cap}
Cw_c3 c3 vss {wire_cap}
Cw_c4 c4 vss {wire_cap}
Cw_c5 c5 vss {wire_cap}
Cw_c6 c6 vss {wire_cap}
Cw_t1_b0 t1_b0 vss {wire_cap}
Cw_t1_b1 t1_b1 vss {wire_cap}
Cw_t1_b2 t1_b2 vss {wire_cap}
Cw_t1_b3 t1_b3 vss {wire_cap}
Cw_t1_b4 t1_b4 vss {wire_cap}
Cw_t1_b5 t1_b5 vss {wire_cap}
Cw_t2_b0 t2_b0 vss {wire_cap}
Cw_t2_b1 t2_b1 vss {wire_cap}
Cw_t2_b2 t2_b2 vss {wire_cap}
Cw_t2_b3 t2_b3 vss {wire_cap}
Cw_t2_b4 t2_b4 vss {wire_cap}
Cw_t2_b5 t2_b5 vss {wire_cap}
Cw_t3_b0 t3_b0 vss {wire_cap}
Cw_t3_b1 t3_b1 vss {wire_cap}
Cw_t3_b2 t3_b2 vss {wire_cap}
Cw_t3_b3 t3_b3 vss {wire_cap}
Cw_t3_b4 t3_b4 vss {wire_cap}
Cw_t3_b5 t3_b5 vss {wire_cap}
Cw_t4_b0 t4_b0 vss {wire_cap}
Cw_t4_b1 t4_b1 vss {wire_cap}
Cw_t4_b2 t4_b2 vss {wire_cap}
Cw_t4_b3 t4_b3 vss {wire_cap}
Cw_t4_b4 t4_b4 vss {wire_cap}
Cw_t4_b5 t4_b5 vss {wire_cap}
Cw_t5_b0 t5_b0 vss {wire_cap}
Cw_t5_b1 t5_b1 vss {wire_cap}
Cw_t5_b2 t5_b2 vss {wire_cap}
Cw_t5_b3 t5_b3 vss {wire_cap}
Cw_t5_b4 t5_b4 vss {wire_cap}
Cw_t5_b5 t5_b5 vss {wire_cap}
Cw_t6_b0 t6_b0 vss {wire_cap}
Cw_t6_b1 t6_b1 vss {wire_cap}
Cw_t6_b2 t6_b2 vss {wire_cap}
Cw_t6_b3 t6_b3 vss {wire_cap}
Cw_t6_b4 t6_b4 vss {wire_cap}
Cw_t6_b5 t6_b5 vss {wire_cap}
Cw_c1_b0 c1_b0 vss {wire_cap}
Cw_c1_b1 c1_b1 vss {wire_cap}
Cw_c1_b2 c1_b2 vss {wire_cap}
Cw_c1_b3 c1_b3 vss {wire_cap}
Cw_c1_b4 c1_b4 vss {wire_cap}
Cw_c1_b5 c1_b5 vss {wire_cap}
Cw_c2_b0 c2_b0 vss {wire_cap}
Cw_c2_b1 c2_b1 vss {wire_cap}
Cw_c2_b2 c2_b2 vss {wire_cap}
Cw_c2_b3 c2_b3 vss {wire_cap}
Cw_c2_b4 c2_b4 vss {wire_cap}
Cw_c2_b5 c2_b5 vss {wire_cap}
Cw_c3_b0 c3_b0 vss {wire_cap}
Cw_c3_b1 c3_b1 vss {wire_cap}
Cw_c3_b2 c3_b2 vss {wire_cap}
Cw_c3_b3 c3_b3 vss {wire_cap}
Cw_c3_b4 c3_b4 vss {wire_cap}
Cw_c3_b5 c3_b5 vss {wire_cap}
Cw_c4_b0 c4_b0 vss {wire_cap}
Cw_c4_b1 c4_b1 vss {wire_cap}
Cw_c4_b2 c4_b2 vss {wire_cap}
Cw_c4_b3 c4_b3 vss {wire_cap}
Cw_c4_b4 c4_b4 vss {wire_cap}
Cw_c4_b5 c4_b5 vss {wire_cap}
Cw_c5_b0 c5_b0 vss {wire_cap}
Cw_c5_b1 c5_b1 vss {wire_cap}
Cw_c5_b2 c5_b2 vss {wire_cap}
Cw_c5_b3 c5_b3 vss {wire_cap}
Cw_c5_b4 c5_b4 vss {wire_cap}
Cw_c5_b5 c5_b5 vss {wire_cap}
Cw_c6_b0 c6_b0 vss {wire_cap}
Cw_c6_b1 c6_b1 vss {wire_cap}
Cw_c6_b2 c6_b2 vss {wire_cap}
Cw_c6_b3 c6_b3 vss {wire_cap}
Cw_c6_b4 c6_b4 vss {wire_cap}
Cw_c6_b5 c6_b5 vss {wire_cap}
Cw_tx tx vss {wire_cap}
Cw_cx cx vss {wire_cap}
Cw_cku cku vss {wire_cap}
Cw_cku_b cku_b vss {wire_cap}
Cw_en en vss {wire_cap}
Cw_master master vss {wire_cap}
Cw_master_b master_b vss {wire_cap}
Cw_master_fb master_fb vss {wire_cap}
Cw_slave slave vss {wire_cap}
Cw_gate gate vss {wire_cap}
Cw_slave_fb slave_fb vss {wire_cap}
Cw_gate_b gate_b vss {wire_cap}
Cw_nand0 nand0 vss {wire_cap}
Cw_nand0_mid nand0_mid vss {wire_cap}
Cw_nor180_mid nor180_mid vss {wire_cap}
Cw_nor180 nor180 vss {wire_cap}
Cw_clk0 clk0 vss {wire_cap}
Cw_clk180 clk180 vss {wire_cap}
.ends rx_clkbuf
