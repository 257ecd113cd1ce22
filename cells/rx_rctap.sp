* rx_rctap: clocked 2:1 of the even and odd decisions into R || C(code)
.subckt rx_rctap ep enn op onn clk clkb outp outn c0 c1 c2 c3 ib en vdd vss params: slow=0

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1  $ inverter for the bias pull-down, static
Nenn enb en vss vss nmos_lvt l=20n nfin=1  $ inverter for the bias pull-down, static
Nibsw ib en nb vss nmos_lvt l=20n nfin=16  $ cuts ib from the diode when en is low; wide so the ib pin stays low
Nbdio nb nb vss vss nmos_lvt l=20n nfin=8  $ ib diode: 20 uA at 2.5 uA/fin
Nbpd nb enb vss vss nmos_lvt l=20n nfin=1  $ holds the tail gate at vss when en is low

* tail and clock steering
* Exactly one data pair conducts at a time, so the tail and the common-mode resistor
* carry a constant current and only the decision moves the outputs.
Ntail tc nb vss vss nmos_lvt l=20n nfin=6  $ 15 uA: +-30 mV out keeps the summer's RC pairs linear at low codes
Nclke se clkb tc vss nmos_lvt l=20n nfin=8  $ even pair conducts while clkb is high, triode when on
Nclko so clk tc vss nmos_lvt l=20n nfin=8  $ odd pair conducts while clk is high, triode when on

* data pairs
Nevp outn ep se vss nmos_lvt l=20n nfin=6  $ fully switched by 0.3 V CML, 2.5 uA/fin
Nevn outp enn se vss nmos_lvt l=20n nfin=6  $ fully switched by 0.3 V CML, 2.5 uA/fin
Nodp outn op so vss nmos_lvt l=20n nfin=6  $ fully switched by 0.3 V CML, 2.5 uA/fin
Nodn outp onn so vss nmos_lvt l=20n nfin=6  $ fully switched by 0.3 V CML, 2.5 uA/fin

* loads
* Rcm drops the tail current once, which sets the output common mode near vdd-0.15 V
* without adding current.
Rcm vdd top {9k*res_scale}  $ 0.135 V common-mode drop at 15 uA
Rlp top outp {2k*res_scale}  $ load: +-30 mV at 15 uA, and R of the pole
Rln top outn {2k*res_scale}  $ load: +-30 mV at 15 uA, and R of the pole

* pole capacitors
* The switches sit at the bottom plate so their gate drive is the full vdd. They scale with
* the range so that R_on*C stays near 10 ps per bit; a slower switch shows as a step of
* about I*R_on at every turn of the drive, ahead of the pole.
Cpfix outp vss {cap_scale*(21.0f+slow*87.6f)}  $ with the wiring and loads: 58 or 244 ps at code 0
Cnfix outn vss {cap_scale*(21.0f+slow*87.6f)}  $ with the wiring and loads: 58 or 244 ps at code 0
Cp0 outp bp0 {cap_scale*(8f+slow*49.75f)}  $ bit 0: 16 or 117 ps
Cp1 outp bp1 {cap_scale*(16f+slow*99.5f)}  $ bit 1: 32 or 233 ps
Cp2 outp bp2 {cap_scale*(32f+slow*199f)}  $ bit 2: 64 or 467 ps
Cp3 outp bp3 {cap_scale*(64f+slow*398f)}  $ bit 3: 128 or 933 ps
Cn0 outn bn0 {cap_scale*(8f+slow*49.75f)}  $ bit 0: 16 or 117 ps
Cn1 outn bn1 {cap_scale*(16f+slow*99.5f)}  $ bit 1: 32 or 233 ps
Cn2 outn bn2 {cap_scale*(32f+slow*199f)}  $ bit 2: 64 or 467 ps
Cn3 outn bn3 {cap_scale*(64f+slow*398f)}  $ bit 3: 128 or 933 ps
Nswp0 bp0 c0 vss vss nmos_lvt l=20n nfin={8*(1+3*slow)}  $ bit 0 switch, 8 fins fast and 32 slow
Nswp1 bp1 c1 vss vss nmos_lvt l=20n nfin={16*(1+3*slow)}  $ bit 1 switch, 16 fins fast and 64 slow
Nswp2 bp2 c2 vss vss nmos_lvt l=20n nfin={32*(1+3*slow)}  $ bit 2 switch, 32 fins fast and 128 slow
Nswp3 bp3 c3 vss vss nmos_lvt l=20n nfin={64*(1+3*slow)}  $ bit 3 switch, 64 fins fast and 256 slow
Nswn0 bn0 c0 vss vss nmos_lvt l=20n nfin={8*(1+3*slow)}  $ bit 0 switch, 8 fins fast and 32 slow
Nswn1 bn1 c1 vss vss nmos_lvt l=20n nfin={16*(1+3*slow)}  $ bit 1 switch, 16 fins fast and 64 slow
Nswn2 bn2 c2 vss vss nmos_lvt l=20n nfin={32*(1+3*slow)}  $ bit 2 switch, 32 fins fast and 128 slow
Nswn3 bn3 c3 vss vss nmos_lvt l=20n nfin={64*(1+3*slow)}  $ bit 3 switch, 64 fins fast and 256 slow

* open-plate pull-ups
* An open plate follows its output; pulled below vss, the off switch conducts in reverse
* at the hot corners and drags the open capacitor back in. These resistors hold the open
* plates well above vss against the switch's leakage, and give them a DC path.
Rkp0 vdd bp0 {res_scale*115.2meg/(8*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkp1 vdd bp1 {res_scale*115.2meg/(16*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkp2 vdd bp2 {res_scale*115.2meg/(32*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkp3 vdd bp3 {res_scale*115.2meg/(64*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkn0 vdd bn0 {res_scale*115.2meg/(8*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkn1 vdd bn1 {res_scale*115.2meg/(16*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkn2 vdd bn2 {res_scale*115.2meg/(32*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot
Rkn3 vdd bn3 {res_scale*115.2meg/(64*(1+3*slow))}  $ scaled to the switch's leakage, about 0.3 V of lift at ff_hot

* wire load
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_top top vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_nb nb vss {wire_cap}
Cw_tc tc vss {wire_cap}
Cw_se se vss {wire_cap}
Cw_so so vss {wire_cap}
Cw_bp0 bp0 vss {wire_cap}
Cw_bp1 bp1 vss {wire_cap}
Cw_bp2 bp2 vss {wire_cap}
Cw_bp3 bp3 vss {wire_cap}
Cw_bn0 bn0 vss {wire_cap}
Cw_bn1 bn1 vss {wire_cap}
Cw_bn2 bn2 vss {wire_cap}
Cw_bn3 bn3 vss {wire_cap}
.ends rx_rctap
