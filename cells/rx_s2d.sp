* rx_s2d: single-ended to differential amplifier against vref, with offset trim and cal mode
.subckt rx_s2d in vref outp outn t0 t1 t2 t3 t4 t5 cal ib en vdd vss

* enable and cal inverters
N1 enb en vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N2 enb en vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N3 calb cal vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N4 calb cal vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size

* bias diode, gated by en
* The diode and every mirror from it carry 70 mV across a source resistor, which cuts the
* effect of threshold mismatch on the unit currents.
N5 ib gbias sdiode vss nmos_lvt l=20n nfin=5  $ diode: 4 uA per fin, the density of every mirror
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
* The loads carry the whole pair current with no current-source bleed beside them, because a
* bleed turns its own threshold mismatch straight into a differential current in the loads.
* The degeneration (R1 plus R16) is then low, so 1/gm is nearly half of it and the gain moves
* with temperature more than the resistors alone would let it.
N13 outn in srcn vss nmos_lvt l=20n nfin=144  $ input device: 3.1 uA per fin, weak inversion; more fins leave it in triode at the pad high at ss_hot
N14 outp gref srcp vss nmos_lvt l=20n nfin=144  $ reference device, matched to the input device
R1 srcn tail {120*res_scale}  $ half the degeneration: gain 1.2 to 1.6, and one unit across both halves is one trim step
R16 srcp tail {120*res_scale}  $ other half of the degeneration
R2 vdd outp {375*res_scale}  $ 168 mV at 448 uA, the common mode the summer's main pair expects
R3 vdd outn {375*res_scale}  $ matched to R2

* common tail
* One tail under the midpoint of the degeneration, so its mismatch moves only the common mode.
N15 tail gbias stail vss nmos_lvt l=20n nfin=32  $ common tail: 128 uA, the pair current that the DAC does not carry
R5 stail vss {546.875*res_scale}  $ 70 mV, as the diode

* idle source nodes
* With en low the tails are off and the source nodes would float between off devices,
* so they are pulled to vdd, which also holds every DAC node through its steering switch.
N17 srcn en vdd vdd pmos_lvt l=20n nfin=1  $ idle pull-up, off in mission mode
N18 srcp en vdd vdd pmos_lvt l=20n nfin=1  $ idle pull-up, off in mission mode

* trim code inverters
N24 tb0 t0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N25 tb0 t0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N26 tb1 t1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N27 tb1 t1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N28 tb2 t2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N29 tb2 t2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N30 tb3 t3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N31 tb3 t3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N32 tb5 t5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter, minimum size
N33 tb5 t5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter, minimum size

* segment decoder on the offset-binary top bits (tb5, t4)
* The decoder is built from transmission-gate multiplexers and inverters, because the
* inner node of a series stack floats when both of its devices are off.
* Segment A is set from 16, segment B from 32 (tb5 itself), segment C from 48.
N34 vdd tb5 sega vss nmos_lvt l=20n nfin=1  $ segment A mux, passes vdd when tb5 is high
N35 vdd t5 sega vdd pmos_lvt l=20n nfin=1  $ segment A mux, PMOS half
N36 t4 t5 sega vss nmos_lvt l=20n nfin=1  $ segment A mux, passes t4 when tb5 is low
N37 t4 tb5 sega vdd pmos_lvt l=20n nfin=1  $ segment A mux, PMOS half
N38 segab sega vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N39 segab sega vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size
N40 t4 tb5 segc vss nmos_lvt l=20n nfin=1  $ segment C mux, passes t4 when tb5 is high
N41 t4 t5 segc vdd pmos_lvt l=20n nfin=1  $ segment C mux, PMOS half
N42 vss t5 segc vss nmos_lvt l=20n nfin=1  $ segment C mux, passes vss when tb5 is low
N43 vss tb5 segc vdd pmos_lvt l=20n nfin=1  $ segment C mux, PMOS half
N44 segcb segc vdd vdd pmos_lvt l=20n nfin=1  $ static inverter, minimum size
N45 segcb segc vss vss nmos_lvt l=20n nfin=1  $ static inverter, minimum size

* tail DAC: 64 units steered between the two source nodes
* One unit moved across the degeneration is one trim step. Bits 0..3 are binary and the two
* top bits drive three equal segments, so no code step swaps more than 16 units. A set unit
* goes to srcn, and the fixed unit on srcp centres code 0. The units carry most of the pair
* current, because the low degeneration needs 12 uA a step. Each mirror keeps 70 mV across
* its source resistor, so a 10 mV threshold shift moves a segment by under 4 %.
N46 dac0 gbias sdac0 vss nmos_lvt l=20n nfin=3  $ bit 0: 1 unit of 12 uA
N47 dac1 gbias sdac1 vss nmos_lvt l=20n nfin=6  $ bit 1: 2 units
N48 dac2 gbias sdac2 vss nmos_lvt l=20n nfin=12  $ bit 2: 4 units
N49 dac3 gbias sdac3 vss nmos_lvt l=20n nfin=24  $ bit 3: 8 units
N50 dacsa gbias sdacsa vss nmos_lvt l=20n nfin=48  $ segment A: 16 units
N51 dacsb gbias sdacsb vss nmos_lvt l=20n nfin=48  $ segment B: 16 units
N52 dacsc gbias sdacsc vss nmos_lvt l=20n nfin=48  $ segment C: 16 units
N53 dacf gbias sdacf vss nmos_lvt l=20n nfin=3  $ fixed unit, centres code 0
R8 sdac0 vss {5.83333k*res_scale}
R9 sdac1 vss {2.91667k*res_scale}
R10 sdac2 vss {1.45833k*res_scale}
R11 sdac3 vss {729.167*res_scale}
R12 sdacsa vss {364.583*res_scale}
R13 sdacsb vss {364.583*res_scale}
R14 sdacsc vss {364.583*res_scale}
R15 sdacf vss {5.83333k*res_scale}
N54 srcn t0 dac0 vss nmos_lvt l=20n nfin=6  $ steering switch, two fins per 4 uA for 20 mV across it
N55 srcp tb0 dac0 vss nmos_lvt l=20n nfin=6  $ steering switch, two fins per 4 uA for 20 mV across it
N56 srcn t1 dac1 vss nmos_lvt l=20n nfin=12  $ steering switch, two fins per 4 uA for 20 mV across it
N57 srcp tb1 dac1 vss nmos_lvt l=20n nfin=12  $ steering switch, two fins per 4 uA for 20 mV across it
N58 srcn t2 dac2 vss nmos_lvt l=20n nfin=24  $ steering switch, two fins per 4 uA for 20 mV across it
N59 srcp tb2 dac2 vss nmos_lvt l=20n nfin=24  $ steering switch, two fins per 4 uA for 20 mV across it
N60 srcn t3 dac3 vss nmos_lvt l=20n nfin=48  $ steering switch, two fins per 4 uA for 20 mV across it
N61 srcp tb3 dac3 vss nmos_lvt l=20n nfin=48  $ steering switch, two fins per 4 uA for 20 mV across it
N62 srcn sega dacsa vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N63 srcp segab dacsa vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N64 srcn tb5 dacsb vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N65 srcp t5 dacsb vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N66 srcn segc dacsc vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N67 srcp segcb dacsc vss nmos_lvt l=20n nfin=96  $ steering switch, two fins per 4 uA for 20 mV across it
N68 srcp vdd dacf vss nmos_lvt l=20n nfin=6  $ fixed unit switch, always on, matches the bit 0 switch

* wire loads
Cw_enb enb vss {wire_cap}
Cw_calb calb vss {wire_cap}
Cw_gbias gbias vss {wire_cap}
Cw_gref gref vss {wire_cap}
Cw_srcn srcn vss {wire_cap}
Cw_srcp srcp vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_stail stail vss {wire_cap}
Cw_sdiode sdiode vss {wire_cap}
Cw_tb0 tb0 vss {wire_cap}
Cw_tb1 tb1 vss {wire_cap}
Cw_tb2 tb2 vss {wire_cap}
Cw_tb3 tb3 vss {wire_cap}
Cw_tb5 tb5 vss {wire_cap}
Cw_sega sega vss {wire_cap}
Cw_segab segab vss {wire_cap}
Cw_segc segc vss {wire_cap}
Cw_segcb segcb vss {wire_cap}
Cw_dac0 dac0 vss {wire_cap}
Cw_dac1 dac1 vss {wire_cap}
Cw_dac2 dac2 vss {wire_cap}
Cw_dac3 dac3 vss {wire_cap}
Cw_dacsa dacsa vss {wire_cap}
Cw_dacsb dacsb vss {wire_cap}
Cw_dacsc dacsc vss {wire_cap}
Cw_dacf dacf vss {wire_cap}
Cw_sdac0 sdac0 vss {wire_cap}
Cw_sdac1 sdac1 vss {wire_cap}
Cw_sdac2 sdac2 vss {wire_cap}
Cw_sdac3 sdac3 vss {wire_cap}
Cw_sdacsa sdacsa vss {wire_cap}
Cw_sdacsb sdacsb vss {wire_cap}
Cw_sdacsc sdacsc vss {wire_cap}
Cw_sdacf sdacf vss {wire_cap}
.ends rx_s2d
