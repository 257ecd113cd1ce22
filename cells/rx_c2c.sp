* rx_c2c: CML to CMOS converter
.subckt rx_c2c inp inn out vdd vss

* differential to single-ended stage
Ntail tail vdd vss vss nmos_lvt l=20n nfin=2  $ tail: gate at vdd, about 45 uA, since the block has no ib
Nin_p mirror inp tail vss nmos_lvt l=20n nfin=4  $ input: 0.3 V steers the whole tail
Nin_n stage inn tail vss nmos_lvt l=20n nfin=4  $ input: 0.3 V steers the whole tail
Nload_d mirror mirror vdd vdd pmos_lvt l=20n nfin=4  $ mirror diode: matches the output device
Nload_m stage mirror vdd vdd pmos_lvt l=20n nfin=4  $ mirror output: equal rise and fall at the stage node

* output buffer
Nbuf1_p middle stage vdd vdd pmos_lvt l=20n nfin=2  $ first inverter: trips near the stage mid swing
Nbuf1_n middle stage vss vss nmos_lvt l=20n nfin=1  $ first inverter: trips near the stage mid swing
Nbuf2_p out middle vdd vdd pmos_lvt l=20n nfin=3  $ output inverter: drives one demux input with 10 ps edges
Nbuf2_n out middle vss vss nmos_lvt l=20n nfin=2  $ output inverter: drives one demux input with 10 ps edges

* wire loads
Cw_tail tail vss {wire_cap}
Cw_mirror mirror vss {wire_cap}
Cw_stage stage vss {wire_cap}
Cw_middle middle vss {wire_cap}
Cw_out out vss {wire_cap}
.ends rx_c2c
