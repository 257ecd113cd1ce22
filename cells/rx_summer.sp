* rx_summer: main, h1, RC1 and RC2 pairs on shared resistor loads
.subckt rx_summer inp inn hp hn r1p r1n r2p r2n outp outn h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5
+ b0 b1 b2 b3 b4 b5 o0 o1 o2 o3 o4 o5 ib en vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1  $ inverter for the bias pull-downs, static
Nenn enb en vss vss nmos_lvt l=20n nfin=1  $ inverter for the bias pull-downs, static
Nibsw ib en nb vss nmos_lvt l=20n nfin=16  $ cuts ib from the diode when en is low; wide so the ib pin stays low
Nbdio nb nb vss vss nmos_lvt l=20n nfin=10  $ ib diode: 20 uA at 2 uA/fin sets every tail density
Nbpd nb enb vss vss nmos_lvt l=20n nfin=1  $ holds the tail gates at vss when en is low

* PMOS bias line for the DAC mirrors
Npmir pf nb vss vss nmos_lvt l=20n nfin=8  $ 16 uA into the PMOS diode
Npdio pf pf vdd vdd pmos_lvt l=20n nfin=10  $ PMOS diode, 1.6 uA/fin
Npoff pf en vdd vdd pmos_lvt l=20n nfin=1  $ turns the DAC mirrors off when en is low

* loads
Rlp vdd outp {625*res_scale}  $ load: sets the output pole with the bleed and two slicer inputs
Rln vdd outn {625*res_scale}  $ load: sets the output pole with the bleed and two slicer inputs

* common-mode sense and reference
* Both sides are scaled to 0.8 of their level, so the amplifier's tail node sits low enough
* for the bleed control to turn fully off at ff_hot. The reference is a fixed fraction of
* vdd, so the loads drop vdd/4 at every corner and each slicer tail stays saturated.
Rcsp outp cms {40k*res_scale}  $ senses the output common mode, 1.5 % of the load conductance
Rcsn outn cms {40k*res_scale}  $ senses the output common mode, 1.5 % of the load conductance
Rcsd cms csg {80k*res_scale}  $ scales the sensed level to 0.8
Rrtop vdd cmr {28k*res_scale}  $ reference: 0.8*(vdd - vdd/4), 10 uA
Rrbot cmr crg {42k*res_scale}  $ reference: 0.8*(vdd - vdd/4), 10 uA
Ncsg csg en vss vss nmos_lvt l=20n nfin=2  $ opens the sense divider when en is low, on-resistance under 2 % of Rcsd
Ncrg crg en vss vss nmos_lvt l=20n nfin=4  $ opens the reference divider when en is low, same ratio to Rrbot as Ncsg to Rcsd

* common-mode amplifier, driving the bleed gates directly
* pb falls when the common mode falls, so the bleed takes over more of the tail current.
Ncat cat nb vss vss nmos_lvt l=20n nfin=10  $ 20 uA amplifier tail
Ncas cad cms cat vss nmos_lvt l=20n nfin=20  $ sense input, 0.5 uA/fin keeps the tail node high
Ncar pb cmr cat vss nmos_lvt l=20n nfin=20  $ reference input, matched to the sense input
Ncad cad cad vdd vdd pmos_lvt l=20n nfin=4  $ mirror diode
Ncam pb cad vdd vdd pmos_lvt l=20n nfin=4  $ mirror output
Ncaoff cad en vdd vdd pmos_lvt l=20n nfin=1  $ parks the amplifier when en is low
Nbloff pb en vdd vdd pmos_lvt l=20n nfin=2  $ turns the bleed off when en is low
Cpb pb vdd {40f*cap_scale}  $ dominant pole of the common-mode loop, to vdd so supply steps leave the bleed alone

* bleed
* The bleed is left without source resistors. Its drain sits only vdd/4 below vdd, and 100 ohm
* under each source took a quarter off its offset at the lane's tap codes but brought the main
* path's deviation at ss_cold and mid codes to about 4.9 %.
Nbldp outp pb vdd vdd pmos_lvt l=20n nfin=160  $ bleed: up to 600 uA at ss_cold with pb at its lowest
Nbldn outn pb vdd vdd pmos_lvt l=20n nfin=160  $ bleed: up to 600 uA at ss_cold with pb at its lowest

* main pair, degenerated to one tail
* One tail keeps its own threshold offset common mode, where the bleed loop takes it up. The
* tail current crosses the degeneration, which costs the tail about 50 mV of drain voltage, so
* at ss_cold its drain sits only 13 mV above its saturation voltage.
Nmt tm nb vss vss nmos_lvt l=20n nfin=312  $ main tail: 600 uA at tt, 4 % over the mirror ratio since its drain sits low
Nmainp outn inp tmp vss nmos_lvt l=20n nfin=96  $ 3.1 uA/fin, low vgs leaves the tail its headroom at ss_cold
Nmainn outp inn tmn vss nmos_lvt l=20n nfin=96  $ 3.1 uA/fin, low vgs leaves the tail its headroom at ss_cold
Rmdp tmp tm {160*res_scale}  $ half the degeneration: main gain 1.1 to 1.5 at mid codes, as with the split tails
Rmdn tmn tm {160*res_scale}  $ half the degeneration: main gain 1.1 to 1.5 at mid codes, as with the split tails

* h1 pair, subtracts
Nh1p outp hp th vss nmos_lvt l=20n nfin=12  $ fully switched by 0.3 V CML, 15 uA/fin at full code
Nh1n outn hn th vss nmos_lvt l=20n nfin=12  $ fully switched by 0.3 V CML, 15 uA/fin at full code

* h1 DAC bias
Nhmir nh pf vdd vdd pmos_lvt l=20n nfin=11  $ 17.6 uA from the DAC bias line
Nhdio nh nh vss vss nmos_lvt l=20n nfin=6  $ h1 diode
Nhpd nh enb vss vss nmos_lvt l=20n nfin=1  $ holds the h1 gates at vss when en is low

* h1 code inverters
Nhip0 hb0 h0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin0 hb0 h0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nhip1 hb1 h1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin1 hb1 h1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nhip2 hb2 h2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin2 hb2 h2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nhip3 hb3 h3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin3 hb3 h3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nhip4 hb4 h4 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin4 hb4 h4 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nhip5 hb5 h5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nhin5 hb5 h5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter

* h1 DAC, 2.93 uA per LSB
* A cleared bit sends its unit to vdd, so no source node is held only by off devices and
* the summer draws the same current at every code.
Nhs0 th h0 hd0 vss nmos_lvt l=20n nfin=1  $ bit switch
Nhs1 th h1 hd1 vss nmos_lvt l=20n nfin=1  $ bit switch, half the source fins
Nhs2 th h2 hd2 vss nmos_lvt l=20n nfin=2  $ bit switch, half the source fins
Nhs3 th h3 hd3 vss nmos_lvt l=20n nfin=4  $ bit switch, half the source fins
Nhs4 th h4 hd4 vss nmos_lvt l=20n nfin=8  $ bit switch, half the source fins
Nhs5 th h5 hd5 vss nmos_lvt l=20n nfin=16  $ bit switch, half the source fins
Nhu0 vdd hb0 hd0 vss nmos_lvt l=20n nfin=1  $ idle unit to vdd, matches the bit switch
Nhu1 vdd hb1 hd1 vss nmos_lvt l=20n nfin=1  $ idle unit to vdd, matches the bit switch
Nhu2 vdd hb2 hd2 vss nmos_lvt l=20n nfin=2  $ idle unit to vdd, matches the bit switch
Nhu3 vdd hb3 hd3 vss nmos_lvt l=20n nfin=4  $ idle unit to vdd, matches the bit switch
Nhu4 vdd hb4 hd4 vss nmos_lvt l=20n nfin=8  $ idle unit to vdd, matches the bit switch
Nhu5 vdd hb5 hd5 vss nmos_lvt l=20n nfin=16  $ idle unit to vdd, matches the bit switch
Nhc0 hd0 nh vss vss nmos_lvt l=20n nfin=1  $ 2.93 uA
Nhc1 hd1 nh vss vss nmos_lvt l=20n nfin=2  $ 5.87 uA
Nhc2 hd2 nh vss vss nmos_lvt l=20n nfin=4  $ 11.7 uA
Nhc3 hd3 nh vss vss nmos_lvt l=20n nfin=8  $ 23.5 uA
Nhc4 hd4 nh vss vss nmos_lvt l=20n nfin=16  $ 46.9 uA
Nhc5 hd5 nh vss vss nmos_lvt l=20n nfin=32  $ 93.9 uA

* RC pairs, subtract; near weak inversion they stay linear over the tap's +-30 mV
Nr1p outp r1p t1 vss nmos_lvt l=20n nfin=48  $ 3.4 uA/fin at full code
Nr1n outn r1n t1 vss nmos_lvt l=20n nfin=48  $ 3.4 uA/fin at full code
Nr2p outp r2p t2 vss nmos_lvt l=20n nfin=48  $ 3.4 uA/fin at full code
Nr2n outn r2n t2 vss nmos_lvt l=20n nfin=48  $ 3.4 uA/fin at full code

* RC DAC bias
Nrmir nr pf vdd vdd pmos_lvt l=20n nfin=13  $ 20.8 uA from the DAC bias line
Nrdio nr nr vss vss nmos_lvt l=20n nfin=4  $ RC diode
Nrpd nr enb vss vss nmos_lvt l=20n nfin=1  $ holds the RC gates at vss when en is low

* g1 code inverters
Naip0 ab0 a0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain0 ab0 a0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Naip1 ab1 a1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain1 ab1 a1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Naip2 ab2 a2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain2 ab2 a2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Naip3 ab3 a3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain3 ab3 a3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Naip4 ab4 a4 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain4 ab4 a4 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Naip5 ab5 a5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nain5 ab5 a5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter

* RC1 DAC (g1), 5.2 uA per LSB
Nas0 t1 a0 ad0 vss nmos_lvt l=20n nfin=1  $ bit switch
Nas1 t1 a1 ad1 vss nmos_lvt l=20n nfin=2  $ bit switch
Nas2 t1 a2 ad2 vss nmos_lvt l=20n nfin=4  $ bit switch
Nas3 t1 a3 ad3 vss nmos_lvt l=20n nfin=8  $ bit switch
Nas4 t1 a4 ad4 vss nmos_lvt l=20n nfin=16  $ bit switch
Nas5 t1 a5 ad5 vss nmos_lvt l=20n nfin=32  $ bit switch
Nau0 vdd ab0 ad0 vss nmos_lvt l=20n nfin=1  $ idle unit to vdd, matches the bit switch
Nau1 vdd ab1 ad1 vss nmos_lvt l=20n nfin=2  $ idle unit to vdd, matches the bit switch
Nau2 vdd ab2 ad2 vss nmos_lvt l=20n nfin=4  $ idle unit to vdd, matches the bit switch
Nau3 vdd ab3 ad3 vss nmos_lvt l=20n nfin=8  $ idle unit to vdd, matches the bit switch
Nau4 vdd ab4 ad4 vss nmos_lvt l=20n nfin=16  $ idle unit to vdd, matches the bit switch
Nau5 vdd ab5 ad5 vss nmos_lvt l=20n nfin=32  $ idle unit to vdd, matches the bit switch
Nac0 ad0 nr vss vss nmos_lvt l=20n nfin=1  $ 5.2 uA
Nac1 ad1 nr vss vss nmos_lvt l=20n nfin=2  $ 10.4 uA
Nac2 ad2 nr vss vss nmos_lvt l=20n nfin=4  $ 20.8 uA
Nac3 ad3 nr vss vss nmos_lvt l=20n nfin=8  $ 41.6 uA
Nac4 ad4 nr vss vss nmos_lvt l=20n nfin=16  $ 83.2 uA
Nac5 ad5 nr vss vss nmos_lvt l=20n nfin=32  $ 166 uA

* g2 code inverters
Nbip0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin0 bb0 b0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nbip1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin1 bb1 b1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nbip2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin2 bb2 b2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nbip3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin3 bb3 b3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nbip4 bb4 b4 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin4 bb4 b4 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nbip5 bb5 b5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Nbin5 bb5 b5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter

* RC2 DAC (g2), 5.2 uA per LSB
Nbs0 t2 b0 bd0 vss nmos_lvt l=20n nfin=1  $ bit switch
Nbs1 t2 b1 bd1 vss nmos_lvt l=20n nfin=2  $ bit switch
Nbs2 t2 b2 bd2 vss nmos_lvt l=20n nfin=4  $ bit switch
Nbs3 t2 b3 bd3 vss nmos_lvt l=20n nfin=8  $ bit switch
Nbs4 t2 b4 bd4 vss nmos_lvt l=20n nfin=16  $ bit switch
Nbs5 t2 b5 bd5 vss nmos_lvt l=20n nfin=32  $ bit switch
Nbu0 vdd bb0 bd0 vss nmos_lvt l=20n nfin=1  $ idle unit to vdd, matches the bit switch
Nbu1 vdd bb1 bd1 vss nmos_lvt l=20n nfin=2  $ idle unit to vdd, matches the bit switch
Nbu2 vdd bb2 bd2 vss nmos_lvt l=20n nfin=4  $ idle unit to vdd, matches the bit switch
Nbu3 vdd bb3 bd3 vss nmos_lvt l=20n nfin=8  $ idle unit to vdd, matches the bit switch
Nbu4 vdd bb4 bd4 vss nmos_lvt l=20n nfin=16  $ idle unit to vdd, matches the bit switch
Nbu5 vdd bb5 bd5 vss nmos_lvt l=20n nfin=32  $ idle unit to vdd, matches the bit switch
Nbc0 bd0 nr vss vss nmos_lvt l=20n nfin=1  $ 5.2 uA
Nbc1 bd1 nr vss vss nmos_lvt l=20n nfin=2  $ 10.4 uA
Nbc2 bd2 nr vss vss nmos_lvt l=20n nfin=4  $ 20.8 uA
Nbc3 bd3 nr vss vss nmos_lvt l=20n nfin=8  $ 41.6 uA
Nbc4 bd4 nr vss vss nmos_lvt l=20n nfin=16  $ 83.2 uA
Nbc5 bd5 nr vss vss nmos_lvt l=20n nfin=32  $ 166 uA

* offset DAC bias
* The offset sources are degenerated by 0.12 V so that one threshold offset moves a bit's
* weight by about a third of what a plain mirror would, which keeps the trim monotonic.
Nopmos obd pf vdd vdd pmos_lvt l=20n nfin=6  $ 9.6 uA from the DAC bias line
Nodio obd obd osd vss nmos_lvt l=20n nfin=4  $ degenerated diode, 2.4 uA/fin
Rodio osd vss {12.5k*res_scale}  $ 0.12 V of degeneration at 9.6 uA
Nopd obd enb vss vss nmos_lvt l=20n nfin=1  $ holds the offset gates at vss when en is low

* offset code inverters
Nop0 ob0 o0 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non0 ob0 o0 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nop1 ob1 o1 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non1 ob1 o1 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nop2 ob2 o2 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non2 ob2 o2 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nop3 ob3 o3 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non3 ob3 o3 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nop4 ob4 o4 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non4 ob4 o4 vss vss nmos_lvt l=20n nfin=1  $ static code inverter
Nop5 ob5 o5 vdd vdd pmos_lvt l=20n nfin=1  $ static code inverter
Non5 ob5 o5 vss vss nmos_lvt l=20n nfin=1  $ static code inverter

* offset DAC, sign and magnitude, 4.8 uA and about 2.5 mV per LSB
* A positive code sinks its magnitude from outn and raises outp-outn; a negative code sinks
* from outp. Bits 0-4 are inverted for negative codes, and the extra unit on oneg completes
* the two's complement. The idle half goes to vdd through its own sign switch, so no unit
* is ever left on a node held only by off devices.
Nostp outn ob5 opos vss nmos_lvt l=20n nfin=24  $ sign switch, up to 149 uA
Nostn outp o5 oneg vss nmos_lvt l=20n nfin=24  $ sign switch, up to 154 uA
Nosip vdd o5 opos vss nmos_lvt l=20n nfin=24  $ idle sign switch, matches Nostp
Nosin vdd ob5 oneg vss nmos_lvt l=20n nfin=24  $ idle sign switch, matches Nostn
Noa0 opos o0 om0 vss nmos_lvt l=20n nfin=1  $ bit switch, positive code
Noa1 opos o1 om1 vss nmos_lvt l=20n nfin=2  $ bit switch, positive code
Noa2 opos o2 om2 vss nmos_lvt l=20n nfin=4  $ bit switch, positive code
Noa3 opos o3 om3 vss nmos_lvt l=20n nfin=8  $ bit switch, positive code
Noa4 opos o4 om4 vss nmos_lvt l=20n nfin=16  $ bit switch, positive code
Nob0 oneg ob0 om0 vss nmos_lvt l=20n nfin=1  $ bit switch, negative code
Nob1 oneg ob1 om1 vss nmos_lvt l=20n nfin=2  $ bit switch, negative code
Nob2 oneg ob2 om2 vss nmos_lvt l=20n nfin=4  $ bit switch, negative code
Nob3 oneg ob3 om3 vss nmos_lvt l=20n nfin=8  $ bit switch, negative code
Nob4 oneg ob4 om4 vss nmos_lvt l=20n nfin=16  $ bit switch, negative code
Noc0 om0 obd os0 vss nmos_lvt l=20n nfin=2  $ 4.8 uA
Noc1 om1 obd os1 vss nmos_lvt l=20n nfin=4  $ 9.6 uA
Noc2 om2 obd os2 vss nmos_lvt l=20n nfin=8  $ 19.2 uA
Noc3 om3 obd os3 vss nmos_lvt l=20n nfin=16  $ 38.4 uA
Noc4 om4 obd os4 vss nmos_lvt l=20n nfin=32  $ 76.8 uA
Noce oneg obd ose vss nmos_lvt l=20n nfin=2  $ 4.8 uA, the two's complement unit
Ros0 os0 vss {25k*res_scale}  $ 0.12 V at 4.8 uA
Ros1 os1 vss {12.5k*res_scale}  $ 0.12 V at 9.6 uA
Ros2 os2 vss {6.25k*res_scale}  $ 0.12 V at 19.2 uA
Ros3 os3 vss {3.125k*res_scale}  $ 0.12 V at 38.4 uA
Ros4 os4 vss {1.5625k*res_scale}  $ 0.12 V at 76.8 uA
Rose ose vss {25k*res_scale}  $ 0.12 V at 4.8 uA

* wire load
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_nb nb vss {wire_cap}
Cw_pf pf vss {wire_cap}
Cw_cms cms vss {wire_cap}
Cw_cmr cmr vss {wire_cap}
Cw_csg csg vss {wire_cap}
Cw_crg crg vss {wire_cap}
Cw_cat cat vss {wire_cap}
Cw_cad cad vss {wire_cap}
Cw_pb pb vss {wire_cap}
Cw_tm tm vss {wire_cap}
Cw_tmp tmp vss {wire_cap}
Cw_tmn tmn vss {wire_cap}
Cw_nh nh vss {wire_cap}
Cw_th th vss {wire_cap}
Cw_nr nr vss {wire_cap}
Cw_t1 t1 vss {wire_cap}
Cw_t2 t2 vss {wire_cap}
Cw_hb0 hb0 vss {wire_cap}
Cw_hb1 hb1 vss {wire_cap}
Cw_hb2 hb2 vss {wire_cap}
Cw_hb3 hb3 vss {wire_cap}
Cw_hb4 hb4 vss {wire_cap}
Cw_hb5 hb5 vss {wire_cap}
Cw_hd0 hd0 vss {wire_cap}
Cw_hd1 hd1 vss {wire_cap}
Cw_hd2 hd2 vss {wire_cap}
Cw_hd3 hd3 vss {wire_cap}
Cw_hd4 hd4 vss {wire_cap}
Cw_hd5 hd5 vss {wire_cap}
Cw_ab0 ab0 vss {wire_cap}
Cw_ab1 ab1 vss {wire_cap}
Cw_ab2 ab2 vss {wire_cap}
Cw_ab3 ab3 vss {wire_cap}
Cw_ab4 ab4 vss {wire_cap}
Cw_ab5 ab5 vss {wire_cap}
Cw_ad0 ad0 vss {wire_cap}
Cw_ad1 ad1 vss {wire_cap}
Cw_ad2 ad2 vss {wire_cap}
Cw_ad3 ad3 vss {wire_cap}
Cw_ad4 ad4 vss {wire_cap}
Cw_ad5 ad5 vss {wire_cap}
Cw_bb0 bb0 vss {wire_cap}
Cw_bb1 bb1 vss {wire_cap}
Cw_bb2 bb2 vss {wire_cap}
Cw_bb3 bb3 vss {wire_cap}
Cw_bb4 bb4 vss {wire_cap}
Cw_bb5 bb5 vss {wire_cap}
Cw_bd0 bd0 vss {wire_cap}
Cw_bd1 bd1 vss {wire_cap}
Cw_bd2 bd2 vss {wire_cap}
Cw_bd3 bd3 vss {wire_cap}
Cw_bd4 bd4 vss {wire_cap}
Cw_bd5 bd5 vss {wire_cap}
Cw_obd obd vss {wire_cap}
Cw_osd osd vss {wire_cap}
Cw_ob0 ob0 vss {wire_cap}
Cw_ob1 ob1 vss {wire_cap}
Cw_ob2 ob2 vss {wire_cap}
Cw_ob3 ob3 vss {wire_cap}
Cw_ob4 ob4 vss {wire_cap}
Cw_ob5 ob5 vss {wire_cap}
Cw_opos opos vss {wire_cap}
Cw_oneg oneg vss {wire_cap}
Cw_om0 om0 vss {wire_cap}
Cw_om1 om1 vss {wire_cap}
Cw_om2 om2 vss {wire_cap}
Cw_om3 om3 vss {wire_cap}
Cw_om4 om4 vss {wire_cap}
Cw_os0 os0 vss {wire_cap}
Cw_os1 os1 vss {wire_cap}
Cw_os2 os2 vss {wire_cap}
Cw_os3 os3 vss {wire_cap}
Cw_os4 os4 vss {wire_cap}
Cw_ose ose vss {wire_cap}
.ends rx_summer
