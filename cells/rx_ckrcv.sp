* rx_ckrcv: forwarded-clock receiver with terminations, two CML stages, CML to CMOS and vref
.subckt rx_ckrcv padp padn ck ckb vref ib en vdd vss

* terminations and pads
R1 vdd padp {50*res_scale}  $ 50 ohm leg termination
R2 vdd padn {50*res_scale}  $ 50 ohm leg termination
C1 padp vss {150f*cap_scale}  $ pad and ESD
C2 padn vss {150f*cap_scale}  $ pad and ESD

* vref, the average of the two legs
R3 padp vref {10k*res_scale}  $ vref averaging
R4 padn vref {10k*res_scale}  $ vref averaging
C3 vref vss {2p*cap_scale}  $ vref filter, 10 ns with the averaging resistors

* enable
N1 enb en vdd vdd pmos_lvt l=20n nfin=1  $ static control inverter, minimum size
N2 enb en vss vss nmos_lvt l=20n nfin=1  $ static control inverter, minimum size

* bias diode, gated by en
N3 ib gbias vss vss nmos_lvt l=20n nfin=4  $ diode: 5 uA per fin puts ib near 0.34 V
N4 ib en gbias vss nmos_lvt l=20n nfin=2  $ diode gate switch, carries no DC current
N5 ib enb gbias vdd pmos_lvt l=20n nfin=2  $ diode gate switch, PMOS half
N6 gbias enb vss vss nmos_lvt l=20n nfin=1  $ turns both tails off while en is low

* first CML stage, inputs at vdd - 68 mV
N7 a1n padp tail1 vss nmos_lvt l=20n nfin=66  $ 3 uA per fin for gm/Id near 18, gain 2.4 at 6 GHz
N8 a1p padn tail1 vss nmos_lvt l=20n nfin=66  $ 3 uA per fin for gm/Id near 18, gain 2.4 at 6 GHz
N9 tail1 gbias vss vss nmos_lvt l=20n nfin=80  $ tail: 400 uA, 20x ib
R5 vdd a1p {750*res_scale}  $ load: 0.15 V at 200 uA
R6 vdd a1n {750*res_scale}  $ load: 0.15 V at 200 uA

* second CML stage, inputs at vdd - 0.15 V
N10 a2n a1p tail2 vss nmos_lvt l=20n nfin=66  $ same density as the first stage
N11 a2p a1n tail2 vss nmos_lvt l=20n nfin=66  $ same density as the first stage
N12 tail2 gbias vss vss nmos_lvt l=20n nfin=80  $ tail: 400 uA, 20x ib
R7 vdd a2p {750*res_scale}  $ load: 0.15 V at 200 uA
R8 vdd a2n {750*res_scale}  $ load: 0.15 V at 200 uA

* CML to CMOS
* Each side is AC coupled into an inverter biased at its own threshold through its
* feedback resistor, so the clock crosses that threshold at the middle of its swing and
* the duty cycle does not depend on the CML common mode.
* The self-bias time constant is 0.6 ns, not longer: at power-up the coupling capacitors lift
* both inputs with the supply, and a slow restore kept ck and ckb high together for over a
* nanosecond. The feedback opens while en is low, so the parking devices carry no current.
C4 a2p in1p {30f*cap_scale}  $ coupling, six times the inverter input
C5 a2n in1n {30f*cap_scale}  $ coupling, six times the inverter input
R9 inv1n fb1p {20k*res_scale}  $ self-bias, 0.6 ns with the coupling capacitor
R10 inv1p fb1n {20k*res_scale}  $ self-bias, 0.6 ns with the coupling capacitor
N35 fb1p en in1p vss nmos_lvt l=20n nfin=1  $ feedback switch, minimum size beside the 20 kOhm
N36 fb1p enb in1p vdd pmos_lvt l=20n nfin=1  $ feedback switch, PMOS half
N37 fb1n en in1n vss nmos_lvt l=20n nfin=1  $ feedback switch, minimum size beside the 20 kOhm
N38 fb1n enb in1n vdd pmos_lvt l=20n nfin=1  $ feedback switch, PMOS half
N13 inv1n in1p vdd vdd pmos_lvt l=20n nfin=3  $ self-biased inverter, small for low class-A current
N14 inv1n in1p vss vss nmos_lvt l=20n nfin=2  $ self-biased inverter, small for low class-A current
N15 inv1p in1n vdd vdd pmos_lvt l=20n nfin=3  $ self-biased inverter, small for low class-A current
N16 inv1p in1n vss vss nmos_lvt l=20n nfin=2  $ self-biased inverter, small for low class-A current
N17 in1p enb vss vss nmos_lvt l=20n nfin=1  $ parks ck low while en is low
N18 in1n en vdd vdd pmos_lvt l=20n nfin=1  $ parks ckb high while en is low

* second inverters, cross coupled
N19 inv2p inv1n vdd vdd pmos_lvt l=20n nfin=6  $ fan-out of 2
N20 inv2p inv1n vss vss nmos_lvt l=20n nfin=4  $ fan-out of 2
N21 inv2n inv1p vdd vdd pmos_lvt l=20n nfin=6  $ fan-out of 2
N22 inv2n inv1p vss vss nmos_lvt l=20n nfin=4  $ fan-out of 2
N23 inv2p inv2n vdd vdd pmos_lvt l=20n nfin=2  $ cross coupling, a third of the driver, pulls the legs into antiphase
N24 inv2p inv2n vss vss nmos_lvt l=20n nfin=1  $ cross coupling, a third of the driver, pulls the legs into antiphase
N25 inv2n inv2p vdd vdd pmos_lvt l=20n nfin=2  $ cross coupling, a third of the driver, pulls the legs into antiphase
N26 inv2n inv2p vss vss nmos_lvt l=20n nfin=1  $ cross coupling, a third of the driver, pulls the legs into antiphase

* output drivers
* The P to N ratios of the last two stages centre the duty cycle between ss_hot and ff_cold.
N27 inv3n inv2p vdd vdd pmos_lvt l=20n nfin=8  $ fan-out of 2
N28 inv3n inv2p vss vss nmos_lvt l=20n nfin=7  $ fan-out of 2, ratio sets the duty cycle
N29 inv3p inv2n vdd vdd pmos_lvt l=20n nfin=8  $ fan-out of 2
N30 inv3p inv2n vss vss nmos_lvt l=20n nfin=7  $ fan-out of 2, ratio sets the duty cycle
N31 ck inv3n vdd vdd pmos_lvt l=20n nfin=16  $ drives 15 fF of clock buffers and wire
N32 ck inv3n vss vss nmos_lvt l=20n nfin=14  $ drives 15 fF of clock buffers and wire
N33 ckb inv3p vdd vdd pmos_lvt l=20n nfin=16  $ drives 15 fF of clock buffers and wire
N34 ckb inv3p vss vss nmos_lvt l=20n nfin=14  $ drives 15 fF of clock buffers and wire

* wire loads
Cw_vref vref vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_gbias gbias vss {wire_cap}
Cw_tail1 tail1 vss {wire_cap}
Cw_a1p a1p vss {wire_cap}
Cw_a1n a1n vss {wire_cap}
Cw_tail2 tail2 vss {wire_cap}
Cw_a2p a2p vss {wire_cap}
Cw_a2n a2n vss {wire_cap}
Cw_in1p in1p vss {wire_cap}
Cw_in1n in1n vss {wire_cap}
Cw_fb1p fb1p vss {wire_cap}
Cw_fb1n fb1n vss {wire_cap}
Cw_inv1p inv1p vss {wire_cap}
Cw_inv1n inv1n vss {wire_cap}
Cw_inv2p inv2p vss {wire_cap}
Cw_inv2n inv2n vss {wire_cap}
Cw_inv3p inv3p vss {wire_cap}
Cw_inv3n inv3n vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_ckb ckb vss {wire_cap}
.ends rx_ckrcv
