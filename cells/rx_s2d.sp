* rx_s2d: single-ended to differential amplifier against vref, with offset trim and cal mode
.subckt rx_s2d in vref outp outn t0 t1 t2 t3 t4 t5 cal ib en vdd vss

* enable and cal inverters
N1 enb en vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N2 enb en vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N3 calb cal vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N4 calb cal vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size

* bias diode, gated by en
* The diode and every mirror from it carry 70 mV across a source resistor, which cuts a
* threshold offset's effect on a trim unit from 13 % to 7 %. With the segmented top bits the
* trim stays within about half a step of monotonic for 10 mV per device.
N5 ib gbias sdiode vss nmos_lvt l=20n nfin=4  $ diode: 5 uA per fin puts ib near 0.41 V with its resistor
R4 sdiode vss {3.5k*res_scale}
N6 ib en gbias vss nmos_lvt l=20n nfin=2  $ diode gate switch, carries no DC current
N7 ib enb gbias vdd pmos_lvt l=20n nfin=2  $ diode gate switch, PMOS half
N8 gbias enb vss vss nmos_lvt l=20n nfin=1  $ turns every mirror off while en is low

* reference gate: vref in mission mode, the S2D's own input in cal
* Neither switch carries DC current, so cal moves no current into the shared vref.
* The capacitor holds the reference gate still at high frequency, because the switch
* resistance alone lets the gate follow the source and costs half the bandwidth.
N9 vref calb gref vss nmos_lvt l=20n nfin=2  $ vref switch, NMOS half, nearly off at vdd - 68 mV
N10 vref cal gref vdd pmos_lvt l=20n nfin=4  $ vref switch, PMOS half passes the input common mode
N11 in cal gref vss nmos_lvt l=20n nfin=1  $ cal switch, NMOS half, small to limit leakage onto vref
N12 in calb gref vdd pmos_lvt l=20n nfin=2  $ cal switch, PMOS half, settles gref in 0.2 ns and leaks 10 nA at ff_hot
C1 gref vss {20f*cap_scale}

* input pair, degeneration and loads
* The degeneration holds the gain within 1.5 to 2.5 over the corners, because gm/Id
* falls when hot while the loads follow res_scale.
N13 outn in srcn vss nmos_lvt l=20n nfin=108  $ input device: 3 uA per fin for gm/Id near 18
N14 outp gref srcp vss nmos_lvt l=20n nfin=108  $ reference device, matched to the input device
R1 srcn srcp {250*res_scale}
R2 vdd outp {700*res_scale}
R3 vdd outn {700*res_scale}

* load bleed
* The bleed carries 100 uA of each side's 320 uA, so 700 ohm loads sit at vdd - 0.15 V.
N15 pbias gbias sbleed vss nmos_lvt l=20n nfin=4  $ 20 uA into the PMOS bleed diode
R5 sbleed vss {3.5k*res_scale}
N16 pbias pbias vdd vdd pmos_lvt l=20n nfin=16  $ bleed diode, 1.25 uA per fin, weak inversion
N17 outp pbias vdd vdd pmos_lvt l=20n nfin=80  $ bleed: 100 uA at vsd 0.15 V, 5x the diode
N18 outn pbias vdd vdd pmos_lvt l=20n nfin=80  $ bleed: 100 uA at vsd 0.15 V, 5x the diode
N19 pbias en vdd vdd pmos_lvt l=20n nfin=1  $ bleed off while en is low

* trim code inverters
N20 tb0 t0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N21 tb0 t0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N22 tb1 t1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N23 tb1 t1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N24 tb2 t2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N25 tb2 t2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N26 tb3 t3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N27 tb3 t3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N28 tb4 t4 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N29 tb4 t4 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N30 tb5 t5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N31 tb5 t5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size

* segment decoder: segment k goes to srcn when k <= 4*tb5 + 2*t4 + t3
N52 nor3a tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N53 nor3b t4 nor3a vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N54 seg1b t3 nor3b vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N55 seg1b tb5 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N56 seg1b t4 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N57 seg1b t3 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N58 nor2a tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N59 seg2b t4 nor2a vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N60 seg2b tb5 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N61 seg2b t4 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N62 aoia tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N63 seg3b t4 aoia vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N64 seg3b t3 aoia vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N65 seg3b tb5 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N66 seg3b t4 aoib vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N67 aoib t3 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N68 seg5b tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N69 oaia t4 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N70 seg5b t3 oaia vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N71 seg5b tb5 oaib vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N72 oaib t4 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N73 oaib t3 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N74 seg6b tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N75 seg6b t4 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N76 seg6b tb5 nand2a vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N77 nand2a t4 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N78 seg7b tb5 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N79 seg7b t4 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N80 seg7b t3 vdd vdd pmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N81 seg7b tb5 nand3a vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N82 nand3a t4 nand3b vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N83 nand3b t3 vss vss nmos_lvt l=20n nfin=1  $ static decoder gate, minimum size
N84 seg1 seg1b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N85 seg1 seg1b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N86 seg2 seg2b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N87 seg2 seg2b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N88 seg3 seg3b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N89 seg3 seg3b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N90 seg5 seg5b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N91 seg5 seg5b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N92 seg6 seg6b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N93 seg6 seg6b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N94 seg7 seg7b vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N95 seg7 seg7b vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size

* tail DAC: 64 units of 10 uA steered between the two source nodes
* The trim moves current between the tails, so the loads never carry it, and one unit
* through the degeneration resistor is one 2.5 mV step. Bits 0..2 are binary and the
* three top bits drive seven equal segments, so no code step swaps more than 8 units.
* A set bit steers into srcn, and the fixed unit on srcp centres code 0.
N96 dac0 gbias sdac0 vss nmos_lvt l=20n nfin=2  $ bit 0: 1 unit
N97 dac1 gbias sdac1 vss nmos_lvt l=20n nfin=4  $ bit 1: 2 units
N98 dac2 gbias sdac2 vss nmos_lvt l=20n nfin=8  $ bit 2: 4 units
N99 dacs1 gbias sdacs1 vss nmos_lvt l=20n nfin=16  $ segment 1: 8 units
N100 dacs2 gbias sdacs2 vss nmos_lvt l=20n nfin=16  $ segment 2: 8 units
N101 dacs3 gbias sdacs3 vss nmos_lvt l=20n nfin=16  $ segment 3: 8 units
N102 dacs4 gbias sdacs4 vss nmos_lvt l=20n nfin=16  $ segment 4: 8 units
N103 dacs5 gbias sdacs5 vss nmos_lvt l=20n nfin=16  $ segment 5: 8 units
N104 dacs6 gbias sdacs6 vss nmos_lvt l=20n nfin=16  $ segment 6: 8 units
N105 dacs7 gbias sdacs7 vss nmos_lvt l=20n nfin=16  $ segment 7: 8 units
N106 dacf gbias sdacf vss nmos_lvt l=20n nfin=2  $ fixed unit, centres code 0
R6 sdac0 vss {7k*res_scale}
R7 sdac1 vss {3.5k*res_scale}
R8 sdac2 vss {1.75k*res_scale}
R9 sdacs1 vss {875*res_scale}
R10 sdacs2 vss {875*res_scale}
R11 sdacs3 vss {875*res_scale}
R12 sdacs4 vss {875*res_scale}
R13 sdacs5 vss {875*res_scale}
R14 sdacs6 vss {875*res_scale}
R15 sdacs7 vss {875*res_scale}
R16 sdacf vss {7k*res_scale}
N107 srcn t0 dac0 vss nmos_lvt l=20n nfin=2  $ steering switch, fins follow the weight
N108 srcp tb0 dac0 vss nmos_lvt l=20n nfin=2  $ steering switch, fins follow the weight
N109 srcn t1 dac1 vss nmos_lvt l=20n nfin=4  $ steering switch, fins follow the weight
N110 srcp tb1 dac1 vss nmos_lvt l=20n nfin=4  $ steering switch, fins follow the weight
N111 srcn t2 dac2 vss nmos_lvt l=20n nfin=8  $ steering switch, fins follow the weight
N112 srcp tb2 dac2 vss nmos_lvt l=20n nfin=8  $ steering switch, fins follow the weight
N113 srcn seg1 dacs1 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N114 srcp seg1b dacs1 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N115 srcn seg2 dacs2 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N116 srcp seg2b dacs2 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N117 srcn seg3 dacs3 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N118 srcp seg3b dacs3 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N119 srcn tb5 dacs4 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N120 srcp t5 dacs4 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N121 srcn seg5 dacs5 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N122 srcp seg5b dacs5 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N123 srcn seg6 dacs6 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N124 srcp seg6b dacs6 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N125 srcn seg7 dacs7 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N126 srcp seg7b dacs7 vss nmos_lvt l=20n nfin=16  $ steering switch, fins follow the weight
N127 srcp vdd dacf vss nmos_lvt l=20n nfin=2  $ fixed unit switch, always on, matches the others

* wire loads
Cw_enb enb vss {wire_cap}
Cw_calb calb vss {wire_cap}
Cw_gbias gbias vss {wire_cap}
Cw_gref gref vss {wire_cap}
Cw_srcn srcn vss {wire_cap}
Cw_srcp srcp vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_sdiode sdiode vss {wire_cap}
Cw_sbleed sbleed vss {wire_cap}
Cw_tb0 tb0 vss {wire_cap}
Cw_tb1 tb1 vss {wire_cap}
Cw_tb2 tb2 vss {wire_cap}
Cw_tb3 tb3 vss {wire_cap}
Cw_tb4 tb4 vss {wire_cap}
Cw_tb5 tb5 vss {wire_cap}
Cw_nor3a nor3a vss {wire_cap}
Cw_nor3b nor3b vss {wire_cap}
Cw_nor2a nor2a vss {wire_cap}
Cw_aoia aoia vss {wire_cap}
Cw_aoib aoib vss {wire_cap}
Cw_oaia oaia vss {wire_cap}
Cw_oaib oaib vss {wire_cap}
Cw_nand2a nand2a vss {wire_cap}
Cw_nand3a nand3a vss {wire_cap}
Cw_nand3b nand3b vss {wire_cap}
Cw_seg1 seg1 vss {wire_cap}
Cw_seg2 seg2 vss {wire_cap}
Cw_seg3 seg3 vss {wire_cap}
Cw_seg5 seg5 vss {wire_cap}
Cw_seg6 seg6 vss {wire_cap}
Cw_seg7 seg7 vss {wire_cap}
Cw_seg1b seg1b vss {wire_cap}
Cw_seg2b seg2b vss {wire_cap}
Cw_seg3b seg3b vss {wire_cap}
Cw_seg5b seg5b vss {wire_cap}
Cw_seg6b seg6b vss {wire_cap}
Cw_seg7b seg7b vss {wire_cap}
Cw_dac0 dac0 vss {wire_cap}
Cw_dac1 dac1 vss {wire_cap}
Cw_dac2 dac2 vss {wire_cap}
Cw_dacs1 dacs1 vss {wire_cap}
Cw_dacs2 dacs2 vss {wire_cap}
Cw_dacs3 dacs3 vss {wire_cap}
Cw_dacs4 dacs4 vss {wire_cap}
Cw_dacs5 dacs5 vss {wire_cap}
Cw_dacs6 dacs6 vss {wire_cap}
Cw_dacs7 dacs7 vss {wire_cap}
Cw_dacf dacf vss {wire_cap}
Cw_sdac0 sdac0 vss {wire_cap}
Cw_sdac1 sdac1 vss {wire_cap}
Cw_sdac2 sdac2 vss {wire_cap}
Cw_sdacs1 sdacs1 vss {wire_cap}
Cw_sdacs2 sdacs2 vss {wire_cap}
Cw_sdacs3 sdacs3 vss {wire_cap}
Cw_sdacs4 sdacs4 vss {wire_cap}
Cw_sdacs5 sdacs5 vss {wire_cap}
Cw_sdacs6 sdacs6 vss {wire_cap}
Cw_sdacs7 sdacs7 vss {wire_cap}
Cw_sdacf sdacf vss {wire_cap}
.ends rx_s2d
