* bias: one 20 uA reference mirrored to sixteen block bias pins
.subckt bias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 en vdd vss

* enable
N1 enb en vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N2 enb en vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N3 iref en gate vss nmos_lvt l=20n nfin=2  $ diode gate switch, carries no DC current
N4 iref enb gate vdd pmos_lvt l=20n nfin=2  $ diode gate switch, PMOS half
N5 gate en vdd vdd pmos_lvt l=20n nfin=2  $ holds every mirror off while en is low

* start-up
* The mirror gates couple the gate node to vdd, and the reference alone took over a nanosecond
* to pull it back down after a supply ramp. A capacitor to vss keeps the node near vdd minus
* its final source-gate voltage while the supply rises. It slows the settling after en by up to
* 1.4 ns, well inside the budget, and lets supply noise reach the mirror currents at high frequency.
Cstart gate vss {60f*cap_scale}  $ the node ends a 1 ns ramp at its final value at tt

* reference stack, the diode
* Five devices in series act as one long device, because ASAP7 fixes L. At 0.6 uA per fin
* the stack stays saturated down to 0.22 V across it, so an output at 0.45 V still holds at ss.
N6 ref_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ diode, 1 of 5 in series
N7 ref_2 gate ref_1 vdd pmos_lvt l=20n nfin=32  $ diode, 1 of 5 in series
N8 ref_3 gate ref_2 vdd pmos_lvt l=20n nfin=32  $ diode, 1 of 5 in series
N9 ref_4 gate ref_3 vdd pmos_lvt l=20n nfin=32  $ diode, 1 of 5 in series
N10 iref gate ref_4 vdd pmos_lvt l=20n nfin=32  $ diode, 1 of 5 in series

* output 0
N11 out0_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N12 out0_2 gate out0_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N13 out0_3 gate out0_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N14 out0_4 gate out0_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N15 ib0 gate out0_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 1
N16 out1_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N17 out1_2 gate out1_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N18 out1_3 gate out1_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N19 out1_4 gate out1_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N20 ib1 gate out1_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 2
N21 out2_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N22 out2_2 gate out2_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N23 out2_3 gate out2_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N24 out2_4 gate out2_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N25 ib2 gate out2_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 3
N26 out3_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N27 out3_2 gate out3_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N28 out3_3 gate out3_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N29 out3_4 gate out3_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N30 ib3 gate out3_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 4
N31 out4_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N32 out4_2 gate out4_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N33 out4_3 gate out4_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N34 out4_4 gate out4_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N35 ib4 gate out4_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 5
N36 out5_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N37 out5_2 gate out5_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N38 out5_3 gate out5_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N39 out5_4 gate out5_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N40 ib5 gate out5_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 6
N41 out6_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N42 out6_2 gate out6_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N43 out6_3 gate out6_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N44 out6_4 gate out6_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N45 ib6 gate out6_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 7
N46 out7_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N47 out7_2 gate out7_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N48 out7_3 gate out7_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N49 out7_4 gate out7_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N50 ib7 gate out7_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 8
N51 out8_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N52 out8_2 gate out8_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N53 out8_3 gate out8_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N54 out8_4 gate out8_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N55 ib8 gate out8_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 9
N56 out9_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N57 out9_2 gate out9_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N58 out9_3 gate out9_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N59 out9_4 gate out9_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N60 ib9 gate out9_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 10
N61 out10_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N62 out10_2 gate out10_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N63 out10_3 gate out10_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N64 out10_4 gate out10_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N65 ib10 gate out10_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 11
N66 out11_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N67 out11_2 gate out11_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N68 out11_3 gate out11_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N69 out11_4 gate out11_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N70 ib11 gate out11_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 12
N71 out12_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N72 out12_2 gate out12_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N73 out12_3 gate out12_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N74 out12_4 gate out12_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N75 ib12 gate out12_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 13
N76 out13_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N77 out13_2 gate out13_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N78 out13_3 gate out13_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N79 out13_4 gate out13_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N80 ib13 gate out13_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 14
N81 out14_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N82 out14_2 gate out14_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N83 out14_3 gate out14_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N84 out14_4 gate out14_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N85 ib14 gate out14_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* output 15
N86 out15_1 gate vdd vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N87 out15_2 gate out15_1 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N88 out15_3 gate out15_2 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N89 out15_4 gate out15_3 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series
N90 ib15 gate out15_4 vdd pmos_lvt l=20n nfin=32  $ mirror, 1 of 5 in series

* wire loads
Cw_enb enb vss {wire_cap}
Cw_gate gate vss {wire_cap}
Cw_ref_1 ref_1 vss {wire_cap}
Cw_ref_2 ref_2 vss {wire_cap}
Cw_ref_3 ref_3 vss {wire_cap}
Cw_ref_4 ref_4 vss {wire_cap}
Cw_out0_1 out0_1 vss {wire_cap}
Cw_out0_2 out0_2 vss {wire_cap}
Cw_out0_3 out0_3 vss {wire_cap}
Cw_out0_4 out0_4 vss {wire_cap}
Cw_out1_1 out1_1 vss {wire_cap}
Cw_out1_2 out1_2 vss {wire_cap}
Cw_out1_3 out1_3 vss {wire_cap}
Cw_out1_4 out1_4 vss {wire_cap}
Cw_out2_1 out2_1 vss {wire_cap}
Cw_out2_2 out2_2 vss {wire_cap}
Cw_out2_3 out2_3 vss {wire_cap}
Cw_out2_4 out2_4 vss {wire_cap}
Cw_out3_1 out3_1 vss {wire_cap}
Cw_out3_2 out3_2 vss {wire_cap}
Cw_out3_3 out3_3 vss {wire_cap}
Cw_out3_4 out3_4 vss {wire_cap}
Cw_out4_1 out4_1 vss {wire_cap}
Cw_out4_2 out4_2 vss {wire_cap}
Cw_out4_3 out4_3 vss {wire_cap}
Cw_out4_4 out4_4 vss {wire_cap}
Cw_out5_1 out5_1 vss {wire_cap}
Cw_out5_2 out5_2 vss {wire_cap}
Cw_out5_3 out5_3 vss {wire_cap}
Cw_out5_4 out5_4 vss {wire_cap}
Cw_out6_1 out6_1 vss {wire_cap}
Cw_out6_2 out6_2 vss {wire_cap}
Cw_out6_3 out6_3 vss {wire_cap}
Cw_out6_4 out6_4 vss {wire_cap}
Cw_out7_1 out7_1 vss {wire_cap}
Cw_out7_2 out7_2 vss {wire_cap}
Cw_out7_3 out7_3 vss {wire_cap}
Cw_out7_4 out7_4 vss {wire_cap}
Cw_out8_1 out8_1 vss {wire_cap}
Cw_out8_2 out8_2 vss {wire_cap}
Cw_out8_3 out8_3 vss {wire_cap}
Cw_out8_4 out8_4 vss {wire_cap}
Cw_out9_1 out9_1 vss {wire_cap}
Cw_out9_2 out9_2 vss {wire_cap}
Cw_out9_3 out9_3 vss {wire_cap}
Cw_out9_4 out9_4 vss {wire_cap}
Cw_out10_1 out10_1 vss {wire_cap}
Cw_out10_2 out10_2 vss {wire_cap}
Cw_out10_3 out10_3 vss {wire_cap}
Cw_out10_4 out10_4 vss {wire_cap}
Cw_out11_1 out11_1 vss {wire_cap}
Cw_out11_2 out11_2 vss {wire_cap}
Cw_out11_3 out11_3 vss {wire_cap}
Cw_out11_4 out11_4 vss {wire_cap}
Cw_out12_1 out12_1 vss {wire_cap}
Cw_out12_2 out12_2 vss {wire_cap}
Cw_out12_3 out12_3 vss {wire_cap}
Cw_out12_4 out12_4 vss {wire_cap}
Cw_out13_1 out13_1 vss {wire_cap}
Cw_out13_2 out13_2 vss {wire_cap}
Cw_out13_3 out13_3 vss {wire_cap}
Cw_out13_4 out13_4 vss {wire_cap}
Cw_out14_1 out14_1 vss {wire_cap}
Cw_out14_2 out14_2 vss {wire_cap}
Cw_out14_3 out14_3 vss {wire_cap}
Cw_out14_4 out14_4 vss {wire_cap}
Cw_out15_1 out15_1 vss {wire_cap}
Cw_out15_2 out15_2 vss {wire_cap}
Cw_out15_3 out15_3 vss {wire_cap}
Cw_out15_4 out15_4 vss {wire_cap}
Cw_ib0 ib0 vss {wire_cap}
Cw_ib1 ib1 vss {wire_cap}
Cw_ib2 ib2 vss {wire_cap}
Cw_ib3 ib3 vss {wire_cap}
Cw_ib4 ib4 vss {wire_cap}
Cw_ib5 ib5 vss {wire_cap}
Cw_ib6 ib6 vss {wire_cap}
Cw_ib7 ib7 vss {wire_cap}
Cw_ib8 ib8 vss {wire_cap}
Cw_ib9 ib9 vss {wire_cap}
Cw_ib10 ib10 vss {wire_cap}
Cw_ib11 ib11 vss {wire_cap}
Cw_ib12 ib12 vss {wire_cap}
Cw_ib13 ib13 vss {wire_cap}
Cw_ib14 ib14 vss {wire_cap}
Cw_ib15 ib15 vss {wire_cap}
.ends bias
