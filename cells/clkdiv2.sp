* clkdiv2: static divide-by-two, q toggles on each rising edge of ck
.subckt clkdiv2 ck ckb q qb rst vdd vss

* Reset acts through single devices on x, s and sb and through the nand on d, never through a
* series stack that could leave a node between two off devices; at -40 C such a node stalled
* the operating point. The nand's own stack node dn is pulled to vdd in reset for that reason.

* reset inverter
N1 rstb rst vss vss nmos_lvt l=20n nfin=1  $ static net, minimum size
N2 rstb rst vdd vdd pmos_lvt l=20n nfin=1  $ static net, minimum size

* next state d = s, held high in reset
N3 d qb dn vss nmos_lvt l=20n nfin=2  $ master input, half a period to settle
N4 dn rstb vss vss nmos_lvt l=20n nfin=2  $ as N3
N5 d qb vdd vdd pmos_lvt l=20n nfin=2  $ as N3
N6 d rstb vdd vdd pmos_lvt l=20n nfin=2  $ as N3
N34 dn rstb vdd vdd pmos_lvt l=20n nfin=1  $ holds dn at vdd in reset, minimum size

* master, transparent while ck is low: x takes d, y = not x, z = x
N7 d ckb x vss nmos_lvt l=20n nfin=2  $ as N3
N8 d ck x vdd pmos_lvt l=20n nfin=2  $ as N3
N9 x rstb vdd vdd pmos_lvt l=20n nfin=1  $ reset while ck is high, fights only the keeper gate N13
N10 y x vss vss nmos_lvt l=20n nfin=4  $ drives s through N14 at the ck edge
N11 y x vdd vdd pmos_lvt l=20n nfin=4  $ as N10
N12 z y vss vss nmos_lvt l=20n nfin=4  $ drives sb through N16 at the ck edge
N13 z ck x vss nmos_lvt l=20n nfin=1  $ master keeper gate, on while ck is high
N14 z ckb x vdd pmos_lvt l=20n nfin=1  $ as N13
N15 z y vdd vdd pmos_lvt l=20n nfin=4  $ as N12

* slave, transparent while ck is high: s takes y, sb takes z
N16 y ck s vss nmos_lvt l=20n nfin=3  $ critical ck-to-q path
N17 y ckb s vdd pmos_lvt l=20n nfin=3  $ as N16
N18 z ck sb vss nmos_lvt l=20n nfin=3  $ as N16, so q and qb switch together
N19 z ckb sb vdd pmos_lvt l=20n nfin=3  $ as N16

* slave keepers, on while ck is low
* The keepers lean towards the reset state (s low, sb high). A symmetric pair left the
* operating point of a chained divider with a static clock without a solution at four corners.
N20 ks sb vss vss nmos_lvt l=20n nfin=2  $ keeper, stronger pull-down of s
N21 ks sb vdd vdd pmos_lvt l=20n nfin=1  $ keeper, weaker pull-up of s
N22 ksb s vss vss nmos_lvt l=20n nfin=1  $ keeper, weaker pull-down of sb
N23 ksb s vdd vdd pmos_lvt l=20n nfin=2  $ keeper, stronger pull-up of sb
N24 ks ckb s vss nmos_lvt l=20n nfin=2  $ keeper gate, passes the stronger keeper side
N25 ks ck s vdd pmos_lvt l=20n nfin=2  $ keeper gate
N26 ksb ckb sb vss nmos_lvt l=20n nfin=2  $ keeper gate
N27 ksb ck sb vdd pmos_lvt l=20n nfin=2  $ keeper gate
N28 s rst vss vss nmos_lvt l=20n nfin=1  $ reset, fights only the keeper while ck is low
N29 sb rstb vdd vdd pmos_lvt l=20n nfin=1  $ as N28

* outputs
N30 q sb vss vss nmos_lvt l=20n nfin=4  $ next divider and up to four mux clock inputs
N31 q sb vdd vdd pmos_lvt l=20n nfin=4  $ as N30
N32 qb s vss vss nmos_lvt l=20n nfin=4  $ as N30
N33 qb s vdd vdd pmos_lvt l=20n nfin=4  $ as N30

* wire load
Cw_rstb rstb vss {wire_cap}
Cw_d d vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_x x vss {wire_cap}
Cw_y y vss {wire_cap}
Cw_z z vss {wire_cap}
Cw_s s vss {wire_cap}
Cw_sb sb vss {wire_cap}
Cw_ks ks vss {wire_cap}
Cw_ksb ksb vss {wire_cap}
Cw_q q vss {wire_cap}
Cw_qb qb vss {wire_cap}
.ends clkdiv2
