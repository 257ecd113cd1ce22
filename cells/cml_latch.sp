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
Ntail tail bias vss vss nmos_lvt l=20n nfin=84  $ tail: 21x ib, 0.4 mA at tt with its drain about 0.3 V
Npass common_in clk tail vss nmos_lvt l=20n nfin=64  $ pass switch: 400 uA at about 40 mV
Nhold common_hold clkb tail vss nmos_lvt l=20n nfin=64  $ hold switch: 400 uA at about 40 mV

* input pair, regenerative pair and loads
* The two pairs are the same size, so the tail sees the same drain voltage in both phases
* and keeps its current, and with it the swing, through each bit.
Nin_p outn inp common_in vss nmos_lvt l=20n nfin=32  $ input: 12 uA a fin, fully steered by 0.3 V
Nin_n outp inn common_in vss nmos_lvt l=20n nfin=32  $ input: 12 uA a fin, fully steered by 0.3 V
Nreg_p outn outp common_hold vss nmos_lvt l=20n nfin=32  $ cross-coupled: matches the input pair's Vgs
Nreg_n outp outn common_hold vss nmos_lvt l=20n nfin=32  $ cross-coupled: matches the input pair's Vgs
* Each input pair drain swings as the latch opens, and its Cgd would feed the held bit back into
* the slicer while it is still resolving. These capacitors cancel most of it. They sit below the
* pair's Cgd (about 0.6 fF at tt), because the Cgd rises at the fast corners while cap_scale
* falls, and 0.4 fF keeps the slicer's memory of the held bit to a few mV at every corner.
Cn_p inp outp {0.4f*cap_scale}
Cn_n inn outn {0.4f*cap_scale}
Rload_p vdd outp {780*res_scale}  $ 0.3 V at 0.4 mA
Rload_n vdd outn {780*res_scale}  $ 0.3 V at 0.4 mA

* parking with en low
* Each switch ties a tail node to vdd while en is low, where the outputs also sit, so nothing
* conducts. Held by off devices alone, these nodes leave the operating point on a knife edge.
Npark_tail tail en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Npark_in common_in en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Npark_hold common_hold en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current

* wire loads
Cw_enb enb vss {wire_cap}
Cw_bias bias vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_common_in common_in vss {wire_cap}
Cw_common_hold common_hold vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
.ends cml_latch
