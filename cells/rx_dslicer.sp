* rx_dslicer: clocked CML data latch with an undegenerated input pair and a resistor trim on its loads
.subckt rx_dslicer inp inn clk clkb outp outn t0 t1 t2 t3 t4 t5 ib en vdd vss

* enable and bias mirror
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1  $ enable inverter: static, minimum size
Ncut_p ib enb bias vdd pmos_lvt l=20n nfin=8  $ ib pass gate: 20 uA at under 0.1 V
Ncut_n ib en bias vss nmos_lvt l=20n nfin=4  $ ib pass gate, NMOS half
Ndiode bias bias vss vss nmos_lvt l=20n nfin=16  $ mirror diode: 1.25 uA a fin
Noff bias enb vss vss nmos_lvt l=20n nfin=1  $ holds the bias line low with en low
Cbias bias vss {100f*cap_scale}

* tail and clock steering
Ntail tail bias vss vss nmos_lvt l=20n nfin=400  $ tail: 25x ib, 0.5 mA
Ntrack source clkb tail vss nmos_lvt l=20n nfin=96  $ track switch: 500 uA at about 40 mV
Nhold common clk tail vss nmos_lvt l=20n nfin=96  $ hold switch: 500 uA at about 40 mV

* input pair, regenerative pair and loads
Nin_p outn inp source vss nmos_lvt l=20n nfin=64  $ input: 4 uA a fin, low Vgs leaves the tail its headroom
Nin_n outp inn source vss nmos_lvt l=20n nfin=64  $ input: 4 uA a fin, low Vgs leaves the tail its headroom
Nreg_p outn outp common vss nmos_lvt l=20n nfin=64  $ cross-coupled: 10 mV regenerates to half swing in about 10 ps
Nreg_n outp outn common vss nmos_lvt l=20n nfin=64  $ cross-coupled: 10 mV regenerates to half swing in about 10 ps
Rload_p vdd outp {600*res_scale}  $ 0.3 V at 0.5 mA
Rload_n vdd outn {600*res_scale}  $ 0.3 V at 0.5 mA

* trim code inverters
Ntinv0_p tbar0 t0 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv0_n tbar0 t0 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv1_p tbar1 t1 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv1_n tbar1 t1 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv2_p tbar2 t2 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv2_n tbar2 t2 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv3_p tbar3 t3 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv3_n tbar3 t3 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv4_p tbar4 t4 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv4_n tbar4 t4 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv5_p tbar5 t5 vdd vdd pmos_lvt l=20n nfin=1  $ code inverter: static, minimum size
Ntinv5_n tbar5 t5 vss vss nmos_lvt l=20n nfin=1  $ code inverter: static, minimum size

* trim: sign and magnitude, resistors to vss through switches on clkb
* As in the summer's offset DAC, a code c >= 0 draws the bits of c from outn, and a code -m draws
* the bits of m - 1 and the extra unit from outp. Nothing flows at code 0, and the resistors carry
* no threshold mismatch, so the trim adds nothing to the offset and its steps stay monotonic.
* The current is set by the output level, not by the input common mode, which sits at vdd in
* calibration and 0.15 to 0.18 V lower in mission. Returned into the input pair's source, the
* trim was a quarter as strong in calibration as in mission.
* Each resistor has its own clkb switch right below it, so the trim stops with the track switch.
* Behind one shared switch, the current kept charging the switches' large nodes into hold, and
* the sampled trim was up to 1.9 times the static one.
* Every clkb switch has a 10 MOhm resistor beside it. Without it the node under it floats when
* its bit is off and clkb is low, and the transient's operating point failed at negative codes.
Rtn0 outn ctn0 {40k*res_scale}  $ 1 unit: about 2.6 mV at tt
Ncktn0 ctn0 clkb tn0 vss nmos_lvt l=20n nfin=1  $ track switch: scaled with its bit
Rleak_tn0 ctn0 tn0 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtn1 outn ctn1 {20k*res_scale}  $ 2 units
Ncktn1 ctn1 clkb tn1 vss nmos_lvt l=20n nfin=2  $ track switch: scaled with its bit
Rleak_tn1 ctn1 tn1 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtn2 outn ctn2 {10k*res_scale}  $ 4 units
Ncktn2 ctn2 clkb tn2 vss nmos_lvt l=20n nfin=4  $ track switch: scaled with its bit
Rleak_tn2 ctn2 tn2 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtn3 outn ctn3 {5k*res_scale}  $ 8 units
Ncktn3 ctn3 clkb tn3 vss nmos_lvt l=20n nfin=8  $ track switch: scaled with its bit
Rleak_tn3 ctn3 tn3 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtn4 outn ctn4 {2.5k*res_scale}  $ 16 units
Ncktn4 ctn4 clkb tn4 vss nmos_lvt l=20n nfin=16  $ track switch: scaled with its bit
Rleak_tn4 ctn4 tn4 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Nswn0 tn0 t0 sinkn vss nmos_lvt l=20n nfin=2  $ bit switch: scaled with its bit
Nswn1 tn1 t1 sinkn vss nmos_lvt l=20n nfin=4  $ bit switch: scaled with its bit
Nswn2 tn2 t2 sinkn vss nmos_lvt l=20n nfin=8  $ bit switch: scaled with its bit
Nswn3 tn3 t3 sinkn vss nmos_lvt l=20n nfin=16  $ bit switch: scaled with its bit
Nswn4 tn4 t4 sinkn vss nmos_lvt l=20n nfin=32  $ bit switch: scaled with its bit
Rtx outp ctx {40k*res_scale}  $ extra unit for negative codes
Ncktx ctx clkb tx vss nmos_lvt l=20n nfin=1  $ track switch: scaled with its bit
Rleak_tx ctx tx {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Nswx tx en sinkp vss nmos_lvt l=20n nfin=2  $ matches bit 0's switch
Rtp0 outp ctp0 {40k*res_scale}  $ 1 unit
Ncktp0 ctp0 clkb tp0 vss nmos_lvt l=20n nfin=1  $ track switch: scaled with its bit
Rleak_tp0 ctp0 tp0 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtp1 outp ctp1 {20k*res_scale}  $ 2 units
Ncktp1 ctp1 clkb tp1 vss nmos_lvt l=20n nfin=2  $ track switch: scaled with its bit
Rleak_tp1 ctp1 tp1 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtp2 outp ctp2 {10k*res_scale}  $ 4 units
Ncktp2 ctp2 clkb tp2 vss nmos_lvt l=20n nfin=4  $ track switch: scaled with its bit
Rleak_tp2 ctp2 tp2 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtp3 outp ctp3 {5k*res_scale}  $ 8 units
Ncktp3 ctp3 clkb tp3 vss nmos_lvt l=20n nfin=8  $ track switch: scaled with its bit
Rleak_tp3 ctp3 tp3 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Rtp4 outp ctp4 {2.5k*res_scale}  $ 16 units
Ncktp4 ctp4 clkb tp4 vss nmos_lvt l=20n nfin=16  $ track switch: scaled with its bit
Rleak_tp4 ctp4 tp4 {10meg*res_scale}  $ floating-node guard: 0.4 % of a unit in hold
Nswp0 tp0 tbar0 sinkp vss nmos_lvt l=20n nfin=2  $ bit switch: scaled with its bit
Nswp1 tp1 tbar1 sinkp vss nmos_lvt l=20n nfin=4  $ bit switch: scaled with its bit
Nswp2 tp2 tbar2 sinkp vss nmos_lvt l=20n nfin=8  $ bit switch: scaled with its bit
Nswp3 tp3 tbar3 sinkp vss nmos_lvt l=20n nfin=16  $ bit switch: scaled with its bit
Nswp4 tp4 tbar4 sinkp vss nmos_lvt l=20n nfin=32  $ bit switch: scaled with its bit
* sign select, off with en low whatever the code and clocks
Nselp_a seln_m t5 vdd vdd pmos_lvt l=20n nfin=1  $ seln = en and not t5: static, minimum size
Nselp_b seln enb seln_m vdd pmos_lvt l=20n nfin=1  $ seln = en and not t5: static, minimum size
Nseln_a seln t5 vss vss nmos_lvt l=20n nfin=1  $ seln = en and not t5: static, minimum size
Nseln_b seln enb vss vss nmos_lvt l=20n nfin=1  $ seln = en and not t5: static, minimum size
Nselq_a selp_m tbar5 vdd vdd pmos_lvt l=20n nfin=1  $ selp = en and t5: static, minimum size
Nselq_b selp enb selp_m vdd pmos_lvt l=20n nfin=1  $ selp = en and t5: static, minimum size
Nselr_a selp tbar5 vss vss nmos_lvt l=20n nfin=1  $ selp = en and t5: static, minimum size
Nselr_b selp enb vss vss nmos_lvt l=20n nfin=1  $ selp = en and t5: static, minimum size
Nsign_n sinkn seln vss vss nmos_lvt l=20n nfin=64  $ sign switch: carries up to 32 units
Nsign_p sinkp selp vss vss nmos_lvt l=20n nfin=64  $ sign switch: carries up to 32 units
* At code -32 every switch on sinkn is off. This one ties it to outn, where it carries nothing.
Ntie_n sinkn tbar5 outn vdd pmos_lvt l=20n nfin=1  $ tie switch: minimum size, carries no current

* parking with en low
Npark_tail tail en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Npark_source source en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current
Npark_common common en vdd vdd pmos_lvt l=20n nfin=1  $ park switch: minimum size, carries no current

* wire loads
Cw_enb enb vss {wire_cap}
Cw_bias bias vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_source source vss {wire_cap}
Cw_common common vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_sinkn sinkn vss {wire_cap}
Cw_sinkp sinkp vss {wire_cap}
.ends rx_dslicer
