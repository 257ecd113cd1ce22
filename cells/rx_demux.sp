* rx_demux: static CMOS 1:2 stage, both outputs retimed to the rising edge of ck
.subckt rx_demux d ck ckb q0 q1 vdd vss

* m0: q0 master, open while ck is low
Nm0_tn d ckb m0_x vss nmos_lvt l=20n nfin=2  $ input pass gate: sets the latch in about 10 ps at ss_cold
Nm0_tp d ck m0_x vdd pmos_lvt l=20n nfin=3  $ input pass gate: sets the latch in about 10 ps at ss_cold
Nm0_in m0_q m0_x vss vss nmos_lvt l=20n nfin=2  $ forward inverter: drives the next latch and the keeper
Nm0_ip m0_q m0_x vdd vdd pmos_lvt l=20n nfin=3  $ forward inverter: drives the next latch and the keeper
Nm0_fn m0_f m0_q vss vss nmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Nm0_fp m0_f m0_q vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Nm0_kn m0_f ck m0_x vss nmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding
Nm0_kp m0_f ckb m0_x vdd pmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding

* s0: q0 slave, open while ck is high
Ns0_tn m0_q ck s0_x vss nmos_lvt l=20n nfin=2  $ input pass gate: sets the latch in about 10 ps at ss_cold
Ns0_tp m0_q ckb s0_x vdd pmos_lvt l=20n nfin=3  $ input pass gate: sets the latch in about 10 ps at ss_cold
Ns0_in q0 s0_x vss vss nmos_lvt l=20n nfin=2  $ forward inverter: drives the next latch and the keeper
Ns0_ip q0 s0_x vdd vdd pmos_lvt l=20n nfin=3  $ forward inverter: drives the next latch and the keeper
Ns0_fn s0_f q0 vss vss nmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Ns0_fp s0_f q0 vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Ns0_kn s0_f ckb s0_x vss nmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding
Ns0_kp s0_f ck s0_x vdd pmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding

* a1: q1 capture, open while ck is high
Na1_tn d ck a1_x vss nmos_lvt l=20n nfin=2  $ input pass gate: sets the latch in about 10 ps at ss_cold
Na1_tp d ckb a1_x vdd pmos_lvt l=20n nfin=3  $ input pass gate: sets the latch in about 10 ps at ss_cold
Na1_in a1_q a1_x vss vss nmos_lvt l=20n nfin=2  $ forward inverter: drives the next latch and the keeper
Na1_ip a1_q a1_x vdd vdd pmos_lvt l=20n nfin=3  $ forward inverter: drives the next latch and the keeper
Na1_fn a1_f a1_q vss vss nmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Na1_fp a1_f a1_q vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Na1_kn a1_f ckb a1_x vss nmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding
Na1_kp a1_f ck a1_x vdd pmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding

* m1: q1 master, open while ck is low
Nm1_tn a1_q ckb m1_x vss nmos_lvt l=20n nfin=2  $ input pass gate: sets the latch in about 10 ps at ss_cold
Nm1_tp a1_q ck m1_x vdd pmos_lvt l=20n nfin=3  $ input pass gate: sets the latch in about 10 ps at ss_cold
Nm1_in m1_q m1_x vss vss nmos_lvt l=20n nfin=2  $ forward inverter: drives the next latch and the keeper
Nm1_ip m1_q m1_x vdd vdd pmos_lvt l=20n nfin=3  $ forward inverter: drives the next latch and the keeper
Nm1_fn m1_f m1_q vss vss nmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Nm1_fp m1_f m1_q vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Nm1_kn m1_f ck m1_x vss nmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding
Nm1_kp m1_f ckb m1_x vdd pmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding

* s1: q1 slave, open while ck is high
Ns1_tn m1_q ck s1_x vss nmos_lvt l=20n nfin=2  $ input pass gate: sets the latch in about 10 ps at ss_cold
Ns1_tp m1_q ckb s1_x vdd pmos_lvt l=20n nfin=3  $ input pass gate: sets the latch in about 10 ps at ss_cold
Ns1_in s1_q s1_x vss vss nmos_lvt l=20n nfin=2  $ forward inverter: drives the next latch and the keeper
Ns1_ip s1_q s1_x vdd vdd pmos_lvt l=20n nfin=3  $ forward inverter: drives the next latch and the keeper
Ns1_fn s1_f s1_q vss vss nmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Ns1_fp s1_f s1_q vdd vdd pmos_lvt l=20n nfin=1  $ keeper inverter: minimum size, overridden by the pass gate
Ns1_kn s1_f ckb s1_x vss nmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding
Ns1_kp s1_f ck s1_x vdd pmos_lvt l=20n nfin=1  $ keeper pass gate: minimum size, closed while holding

* q1 polarity
Nq1_n q1 s1_q vss vss nmos_lvt l=20n nfin=2  $ output inverter: restores q1 polarity, same drive as q0
Nq1_p q1 s1_q vdd vdd pmos_lvt l=20n nfin=3  $ output inverter: restores q1 polarity, same drive as q0

* wire loads
Cw_m0_x m0_x vss {wire_cap}
Cw_m0_f m0_f vss {wire_cap}
Cw_m0_q m0_q vss {wire_cap}
Cw_s0_x s0_x vss {wire_cap}
Cw_s0_f s0_f vss {wire_cap}
Cw_q0 q0 vss {wire_cap}
Cw_a1_x a1_x vss {wire_cap}
Cw_a1_f a1_f vss {wire_cap}
Cw_a1_q a1_q vss {wire_cap}
Cw_m1_x m1_x vss {wire_cap}
Cw_m1_f m1_f vss {wire_cap}
Cw_m1_q m1_q vss {wire_cap}
Cw_s1_x s1_x vss {wire_cap}
Cw_s1_f s1_f vss {wire_cap}
Cw_s1_q s1_q vss {wire_cap}
Cw_q1 q1 vss {wire_cap}
.ends rx_demux
