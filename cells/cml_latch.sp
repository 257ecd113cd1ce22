* cml_latch: slave CML latch, transparent while clk is high
.subckt cml_latch inp inn clk clkb outp outn ib en vdd vss

* enable and bias mirror
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Ncut_p ib enb bias vdd pmos_lvt l=20n nfin=8  $ ib pass gate: 20 uA at under 0.1 V
Ncut_n ib en bias vss nmos_lvt l=20n nfin=4  $ ib pass gate, NMOS half
Ndiode bias bias vss vss nmos_lvt l=20n nfin=4  $ mirror diode: 5 uA a fin
Noff bias enb vss vss nmos_lvt l=20n nfin=1  $ holds the mirror off with en low
Cbias bias vss {100f*cap_scale}

* tail and clock steering
Ntail tail bias vss vss nmos_lvt l=20n nfin=88  $ tail: 400 uA from 20x ib, about 10% above at equal drain
Npass common_in clk tail vss nmos_lvt l=20n nfin=64  $ pass switch: 400 uA at about 40 mV
Nhold common_hold clkb tail vss nmos_lvt l=20n nfin=64  $ hold switch: 400 uA at about 40 mV

* input pair, regenerative pair and loads
Nin_p outn inp common_in vss nmos_lvt l=20n nfin=16  $ input: fully steered by 0.3 V, Vgs low enough to leave the tail 0.1 V
Nin_n outp inn common_in vss nmos_lvt l=20n nfin=16  $ input: fully steered by 0.3 V, Vgs low enough to leave the tail 0.1 V
Nreg_p outn outp common_hold vss nmos_lvt l=20n nfin=48  $ cross-coupled: holds the full swing with 0.1 V left for the tail
Nreg_n outp outn common_hold vss nmos_lvt l=20n nfin=48  $ cross-coupled: holds the full swing with 0.1 V left for the tail
* Each input pair drain swings as the latch opens, and its Cgd would feed the held bit back into
* the slicer while it is still resolving. These capacitors, equal to that Cgd, cancel it.
Cn_p inp outp {0.18f*cap_scale}
Cn_n inn outn {0.18f*cap_scale}
Rload_p vdd outp {750*res_scale}
Rload_n vdd outn {750*res_scale}

* wire loads
Cw_enb enb vss {wire_cap}
Cw_bias bias vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_common_in common_in vss {wire_cap}
Cw_common_hold common_hold vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
.ends cml_latch
