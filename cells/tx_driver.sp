* tx_driver: current-mode pad driver, inp high pulls padn down so padp reads 1
.subckt tx_driver inp inn padp padn ib en vdd vss

* enable
N1 enb en vss vss nmos_lvt l=20n nfin=1  $ static net, minimum size
N2 enb en vdd vdd pmos_lvt l=20n nfin=1  $ static net, minimum size
N3 ib enb vss vss nmos_lvt l=20n nfin=4  $ en low: sinks ib, holds the mirror gate near vss

* tail mirror, 310:1
N4 ib en bx vss nmos_lvt l=20n nfin=2  $ replica of a conducting switch at 1/300, so bx follows the tail node; en low opens it
N5 bx ib vss vss nmos_lvt l=20n nfin=4  $ mirror input, 5 uA per fin
N6 tail ib vss vss nmos_lvt l=20n nfin=1240  $ 310 x N5: 6.0 mA at ss_cold, where the tail sits lowest
Cw_bx bx vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_tail tail vss {wire_cap}

* predriver, two inverters per side
N7 pn1 inp vss vss nmos_lvt l=20n nfin=16  $ fanout 4 from the mux output
N8 pn1 inp vdd vdd pmos_lvt l=20n nfin=16  $ as N7
N9 gn pn1 vss vss nmos_lvt l=20n nfin=64  $ fanout 4 into N15
N10 gn pn1 vdd vdd pmos_lvt l=20n nfin=64  $ as N9
N11 pp1 inn vss vss nmos_lvt l=20n nfin=16  $ mirror of N7
N12 pp1 inn vdd vdd pmos_lvt l=20n nfin=16  $ mirror of N8
N13 gp pp1 vss vss nmos_lvt l=20n nfin=64  $ mirror of N9
N14 gp pp1 vdd vdd pmos_lvt l=20n nfin=64  $ mirror of N10
Cw_pn1 pn1 vss {wire_cap}
Cw_gn gn vss {wire_cap}
Cw_pp1 pp1 vss {wire_cap}
Cw_gp gp vss {wire_cap}

* switch pair
N15 padn gn tail vss nmos_lvt l=20n nfin=600  $ 10 uA per fin at the tail current
N16 padp gp tail vss nmos_lvt l=20n nfin=600  $ mirror of N15

* pads
R1 vdd padp {50*res_scale}
R2 vdd padn {50*res_scale}
C1 padp vss {150f*cap_scale}
C2 padn vss {150f*cap_scale}
Cw_padp padp vss {wire_cap}
Cw_padn padn vss {wire_cap}
.ends tx_driver
