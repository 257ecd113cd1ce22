* tx_slice bench: PRBS7 through the 8:1 serialiser and driver into a matched 50 ohm line
* written by python3 -m vetra.txstim write
.include header.spice
.include cells.spice
.include level_tx_slice.sp
.csparam vhalf={vdd/2} rint={50*res_scale} supply_v={vdd}

* supplies: slice, line terminations, bias reference, logic clock loads
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vbias vbias 0 {vdd}
Vlogic vlogic 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* 6 GHz clock and divider reset
Vck ck_src 0 pulse(0 {vdd} 40.625p 18.750p 18.750p 64.583p 166.667p)
Rck ck_src ck 50
Vckb ckb_src 0 pulse({vdd} 0 40.625p 18.750p 18.750p 64.583p 166.667p)
Rckb ckb_src ckb 50
Vrst rst_src 0 pwl(0.000p {vdd} 287.500p {vdd} 312.500p 0)
Rrst rst_src rst 200

* data from the TX logic flops
Vd0 d0_src 0 pwl(0.000p 0 2579.167p 0 2604.167p {vdd} 3245.833p {vdd}
+ 3270.833p 0 3912.500p 0 3937.500p {vdd} 4579.167p {vdd}
+ 4604.167p 0 6579.167p 0 6604.167p {vdd} 9245.833p {vdd}
+ 9270.833p 0 10579.167p 0 10604.167p {vdd})
Rd0 d0_src d0 200
Vd1 d1_src 0 pwl(0.000p 0 2579.167p 0 2604.167p {vdd} 3245.833p {vdd}
+ 3270.833p 0 3912.500p 0 3937.500p {vdd} 5245.833p {vdd}
+ 5270.833p 0 6579.167p 0 6604.167p {vdd} 8579.167p {vdd}
+ 8604.167p 0 9245.833p 0 9270.833p {vdd} 9912.500p {vdd}
+ 9937.500p 0 10579.167p 0 10604.167p {vdd})
Rd1 d1_src d1 200
Vd2 d2_src 0 pwl(0.000p 0 1912.500p 0 1937.500p {vdd} 5245.833p {vdd}
+ 5270.833p 0 5912.500p 0 5937.500p {vdd} 6579.167p {vdd}
+ 6604.167p 0 9245.833p 0 9270.833p {vdd})
Rd2 d2_src d2 200
Vd3 d3_src 0 pwl(0.000p 0 2579.167p 0 2604.167p {vdd} 3245.833p {vdd}
+ 3270.833p 0 4579.167p 0 4604.167p {vdd} 5245.833p {vdd}
+ 5270.833p 0 6579.167p 0 6604.167p {vdd} 7912.500p {vdd}
+ 7937.500p 0 8579.167p 0 8604.167p {vdd} 9912.500p {vdd}
+ 9937.500p 0 10579.167p 0 10604.167p {vdd})
Rd3 d3_src d3 200
Vd4 d4_src 0 pwl(0.000p 0 1245.833p 0 1270.833p {vdd} 2579.167p {vdd}
+ 2604.167p 0 3245.833p 0 3270.833p {vdd} 5912.500p {vdd}
+ 5937.500p 0 6579.167p 0 6604.167p {vdd} 7912.500p {vdd}
+ 7937.500p 0 9912.500p 0 9937.500p {vdd})
Rd4 d4_src d4 200
Vd5 d5_src 0 pwl(0.000p 0 1245.833p 0 1270.833p {vdd} 1912.500p {vdd}
+ 1937.500p 0 3245.833p 0 3270.833p {vdd} 3912.500p {vdd}
+ 3937.500p 0 4579.167p 0 4604.167p {vdd} 6579.167p {vdd}
+ 6604.167p 0 7245.833p 0 7270.833p {vdd} 9245.833p {vdd}
+ 9270.833p 0 10579.167p 0 10604.167p {vdd})
Rd5 d5_src d5 200
Vd6 d6_src 0 pwl(0.000p 0 579.167p 0 604.167p {vdd} 1245.833p {vdd}
+ 1270.833p 0 2579.167p 0 2604.167p {vdd} 3245.833p {vdd}
+ 3270.833p 0 3912.500p 0 3937.500p {vdd} 4579.167p {vdd}
+ 4604.167p 0 5245.833p 0 5270.833p {vdd} 5912.500p {vdd}
+ 5937.500p 0 6579.167p 0 6604.167p {vdd})
Rd6 d6_src d6 200
Vd7 d7_src 0 pwl(0.000p 0 4579.167p 0 4604.167p {vdd} 5245.833p {vdd}
+ 5270.833p 0 8579.167p 0 8604.167p {vdd} 9912.500p {vdd}
+ 9937.500p 0)
Rd7 d7_src d7 200

* bias: PMOS mirror from an ideal 20 uA reference
Iref nref 0 20u
Nb1 nref nref vbias vbias pmos_lvt l=20n nfin=8
Nb2 ibm nref vbias vbias pmos_lvt l=20n nfin=8
Vib ibm ib 0

* Without a shunt on every node the operating point at ss_cold ends in NaN;
* 1 Gohm draws under 1 nA a node.
.option rshunt=1e9

* line: 50 ohm to vdd at each pad
Rlp pad vline 50
Rln padn vline 50

* slice, with a logic clock input on sclk and wclk
Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst sclk wclk pad padn ib en vdd 0 tx_slice
Nl1 sl sclk 0 0 nmos_lvt l=20n nfin=4
Nl2 sl sclk vlogic vlogic pmos_lvt l=20n nfin=4
Nl3 wl wclk 0 0 nmos_lvt l=20n nfin=4
Nl4 wl wclk vlogic vlogic pmos_lvt l=20n nfin=4
Cw1 sl 0 {wire_cap}
Cw2 wl 0 {wire_cap}

.control
tran 1p 11920.233p

* pad levels and serial order at each bit centre
let vdiff = v(pad) - v(padn)
let errors = 0
let high_sum = 0
let low_sum = 0
meas tran s0 find vdiff at=1037.533p
meas tran p0 find v(pad) at=1037.533p
let errors = errors + (s0 gt 0)
let low_sum = low_sum + p0
meas tran s1 find vdiff at=1120.867p
meas tran p1 find v(pad) at=1120.867p
let errors = errors + (s1 gt 0)
let low_sum = low_sum + p1
meas tran s2 find vdiff at=1204.200p
meas tran p2 find v(pad) at=1204.200p
let errors = errors + (s2 gt 0)
let low_sum = low_sum + p2
meas tran s3 find vdiff at=1287.533p
meas tran p3 find v(pad) at=1287.533p
let errors = errors + (s3 gt 0)
let low_sum = low_sum + p3
meas tran s4 find vdiff at=1370.867p
meas tran p4 find v(pad) at=1370.867p
let errors = errors + (s4 gt 0)
let low_sum = low_sum + p4
meas tran s5 find vdiff at=1454.200p
meas tran p5 find v(pad) at=1454.200p
let errors = errors + (s5 gt 0)
let low_sum = low_sum + p5
meas tran s6 find vdiff at=1537.533p
meas tran p6 find v(pad) at=1537.533p
let errors = errors + (s6 lt 0)
let high_sum = high_sum + p6
meas tran s7 find vdiff at=1620.867p
meas tran p7 find v(pad) at=1620.867p
let errors = errors + (s7 gt 0)
let low_sum = low_sum + p7
meas tran s8 find vdiff at=1704.200p
meas tran p8 find v(pad) at=1704.200p
let errors = errors + (s8 gt 0)
let low_sum = low_sum + p8
meas tran s9 find vdiff at=1787.533p
meas tran p9 find v(pad) at=1787.533p
let errors = errors + (s9 gt 0)
let low_sum = low_sum + p9
meas tran s10 find vdiff at=1870.867p
meas tran p10 find v(pad) at=1870.867p
let errors = errors + (s10 gt 0)
let low_sum = low_sum + p10
meas tran s11 find vdiff at=1954.200p
meas tran p11 find v(pad) at=1954.200p
let errors = errors + (s11 gt 0)
let low_sum = low_sum + p11
meas tran s12 find vdiff at=2037.533p
meas tran p12 find v(pad) at=2037.533p
let errors = errors + (s12 lt 0)
let high_sum = high_sum + p12
meas tran s13 find vdiff at=2120.867p
meas tran p13 find v(pad) at=2120.867p
let errors = errors + (s13 lt 0)
let high_sum = high_sum + p13
meas tran s14 find vdiff at=2204.200p
meas tran p14 find v(pad) at=2204.200p
let errors = errors + (s14 gt 0)
let low_sum = low_sum + p14
meas tran s15 find vdiff at=2287.533p
meas tran p15 find v(pad) at=2287.533p
let errors = errors + (s15 gt 0)
let low_sum = low_sum + p15
meas tran s16 find vdiff at=2370.867p
meas tran p16 find v(pad) at=2370.867p
let errors = errors + (s16 gt 0)
let low_sum = low_sum + p16
meas tran s17 find vdiff at=2454.200p
meas tran p17 find v(pad) at=2454.200p
let errors = errors + (s17 gt 0)
let low_sum = low_sum + p17
meas tran s18 find vdiff at=2537.533p
meas tran p18 find v(pad) at=2537.533p
let errors = errors + (s18 lt 0)
let high_sum = high_sum + p18
meas tran s19 find vdiff at=2620.867p
meas tran p19 find v(pad) at=2620.867p
let errors = errors + (s19 gt 0)
let low_sum = low_sum + p19
meas tran s20 find vdiff at=2704.200p
meas tran p20 find v(pad) at=2704.200p
let errors = errors + (s20 lt 0)
let high_sum = high_sum + p20
meas tran s21 find vdiff at=2787.533p
meas tran p21 find v(pad) at=2787.533p
let errors = errors + (s21 gt 0)
let low_sum = low_sum + p21
meas tran s22 find vdiff at=2870.867p
meas tran p22 find v(pad) at=2870.867p
let errors = errors + (s22 gt 0)
let low_sum = low_sum + p22
meas tran s23 find vdiff at=2954.200p
meas tran p23 find v(pad) at=2954.200p
let errors = errors + (s23 gt 0)
let low_sum = low_sum + p23
meas tran s24 find vdiff at=3037.533p
meas tran p24 find v(pad) at=3037.533p
let errors = errors + (s24 lt 0)
let high_sum = high_sum + p24
meas tran s25 find vdiff at=3120.867p
meas tran p25 find v(pad) at=3120.867p
let errors = errors + (s25 lt 0)
let high_sum = high_sum + p25
meas tran s26 find vdiff at=3204.200p
meas tran p26 find v(pad) at=3204.200p
let errors = errors + (s26 lt 0)
let high_sum = high_sum + p26
meas tran s27 find vdiff at=3287.533p
meas tran p27 find v(pad) at=3287.533p
let errors = errors + (s27 lt 0)
let high_sum = high_sum + p27
meas tran s28 find vdiff at=3370.867p
meas tran p28 find v(pad) at=3370.867p
let errors = errors + (s28 gt 0)
let low_sum = low_sum + p28
meas tran s29 find vdiff at=3454.200p
meas tran p29 find v(pad) at=3454.200p
let errors = errors + (s29 gt 0)
let low_sum = low_sum + p29
meas tran s30 find vdiff at=3537.533p
meas tran p30 find v(pad) at=3537.533p
let errors = errors + (s30 lt 0)
let high_sum = high_sum + p30
meas tran s31 find vdiff at=3620.867p
meas tran p31 find v(pad) at=3620.867p
let errors = errors + (s31 gt 0)
let low_sum = low_sum + p31
meas tran s32 find vdiff at=3704.200p
meas tran p32 find v(pad) at=3704.200p
let errors = errors + (s32 gt 0)
let low_sum = low_sum + p32
meas tran s33 find vdiff at=3787.533p
meas tran p33 find v(pad) at=3787.533p
let errors = errors + (s33 gt 0)
let low_sum = low_sum + p33
meas tran s34 find vdiff at=3870.867p
meas tran p34 find v(pad) at=3870.867p
let errors = errors + (s34 lt 0)
let high_sum = high_sum + p34
meas tran s35 find vdiff at=3954.200p
meas tran p35 find v(pad) at=3954.200p
let errors = errors + (s35 gt 0)
let low_sum = low_sum + p35
meas tran s36 find vdiff at=4037.533p
meas tran p36 find v(pad) at=4037.533p
let errors = errors + (s36 lt 0)
let high_sum = high_sum + p36
meas tran s37 find vdiff at=4120.867p
meas tran p37 find v(pad) at=4120.867p
let errors = errors + (s37 lt 0)
let high_sum = high_sum + p37
meas tran s38 find vdiff at=4204.200p
meas tran p38 find v(pad) at=4204.200p
let errors = errors + (s38 gt 0)
let low_sum = low_sum + p38
meas tran s39 find vdiff at=4287.533p
meas tran p39 find v(pad) at=4287.533p
let errors = errors + (s39 gt 0)
let low_sum = low_sum + p39
meas tran s40 find vdiff at=4370.867p
meas tran p40 find v(pad) at=4370.867p
let errors = errors + (s40 lt 0)
let high_sum = high_sum + p40
meas tran s41 find vdiff at=4454.200p
meas tran p41 find v(pad) at=4454.200p
let errors = errors + (s41 lt 0)
let high_sum = high_sum + p41
meas tran s42 find vdiff at=4537.533p
meas tran p42 find v(pad) at=4537.533p
let errors = errors + (s42 lt 0)
let high_sum = high_sum + p42
meas tran s43 find vdiff at=4620.867p
meas tran p43 find v(pad) at=4620.867p
let errors = errors + (s43 gt 0)
let low_sum = low_sum + p43
meas tran s44 find vdiff at=4704.200p
meas tran p44 find v(pad) at=4704.200p
let errors = errors + (s44 lt 0)
let high_sum = high_sum + p44
meas tran s45 find vdiff at=4787.533p
meas tran p45 find v(pad) at=4787.533p
let errors = errors + (s45 gt 0)
let low_sum = low_sum + p45
meas tran s46 find vdiff at=4870.867p
meas tran p46 find v(pad) at=4870.867p
let errors = errors + (s46 lt 0)
let high_sum = high_sum + p46
meas tran s47 find vdiff at=4954.200p
meas tran p47 find v(pad) at=4954.200p
let errors = errors + (s47 gt 0)
let low_sum = low_sum + p47
meas tran s48 find vdiff at=5037.533p
meas tran p48 find v(pad) at=5037.533p
let errors = errors + (s48 gt 0)
let low_sum = low_sum + p48
meas tran s49 find vdiff at=5120.867p
meas tran p49 find v(pad) at=5120.867p
let errors = errors + (s49 lt 0)
let high_sum = high_sum + p49
meas tran s50 find vdiff at=5204.200p
meas tran p50 find v(pad) at=5204.200p
let errors = errors + (s50 lt 0)
let high_sum = high_sum + p50
meas tran s51 find vdiff at=5287.533p
meas tran p51 find v(pad) at=5287.533p
let errors = errors + (s51 lt 0)
let high_sum = high_sum + p51
meas tran s52 find vdiff at=5370.867p
meas tran p52 find v(pad) at=5370.867p
let errors = errors + (s52 lt 0)
let high_sum = high_sum + p52
meas tran s53 find vdiff at=5454.200p
meas tran p53 find v(pad) at=5454.200p
let errors = errors + (s53 lt 0)
let high_sum = high_sum + p53
meas tran s54 find vdiff at=5537.533p
meas tran p54 find v(pad) at=5537.533p
let errors = errors + (s54 gt 0)
let low_sum = low_sum + p54
meas tran s55 find vdiff at=5620.867p
meas tran p55 find v(pad) at=5620.867p
let errors = errors + (s55 lt 0)
let high_sum = high_sum + p55
meas tran s56 find vdiff at=5704.200p
meas tran p56 find v(pad) at=5704.200p
let errors = errors + (s56 gt 0)
let low_sum = low_sum + p56
meas tran s57 find vdiff at=5787.533p
meas tran p57 find v(pad) at=5787.533p
let errors = errors + (s57 gt 0)
let low_sum = low_sum + p57
meas tran s58 find vdiff at=5870.867p
meas tran p58 find v(pad) at=5870.867p
let errors = errors + (s58 gt 0)
let low_sum = low_sum + p58
meas tran s59 find vdiff at=5954.200p
meas tran p59 find v(pad) at=5954.200p
let errors = errors + (s59 gt 0)
let low_sum = low_sum + p59
meas tran s60 find vdiff at=6037.533p
meas tran p60 find v(pad) at=6037.533p
let errors = errors + (s60 lt 0)
let high_sum = high_sum + p60
meas tran s61 find vdiff at=6120.867p
meas tran p61 find v(pad) at=6120.867p
let errors = errors + (s61 lt 0)
let high_sum = high_sum + p61
meas tran s62 find vdiff at=6204.200p
meas tran p62 find v(pad) at=6204.200p
let errors = errors + (s62 lt 0)
let high_sum = high_sum + p62
meas tran s63 find vdiff at=6287.533p
meas tran p63 find v(pad) at=6287.533p
let errors = errors + (s63 gt 0)
let low_sum = low_sum + p63
meas tran s64 find vdiff at=6370.867p
meas tran p64 find v(pad) at=6370.867p
let errors = errors + (s64 gt 0)
let low_sum = low_sum + p64
meas tran s65 find vdiff at=6454.200p
meas tran p65 find v(pad) at=6454.200p
let errors = errors + (s65 gt 0)
let low_sum = low_sum + p65
meas tran s66 find vdiff at=6537.533p
meas tran p66 find v(pad) at=6537.533p
let errors = errors + (s66 lt 0)
let high_sum = high_sum + p66
meas tran s67 find vdiff at=6620.867p
meas tran p67 find v(pad) at=6620.867p
let errors = errors + (s67 gt 0)
let low_sum = low_sum + p67
meas tran s68 find vdiff at=6704.200p
meas tran p68 find v(pad) at=6704.200p
let errors = errors + (s68 gt 0)
let low_sum = low_sum + p68
meas tran s69 find vdiff at=6787.533p
meas tran p69 find v(pad) at=6787.533p
let errors = errors + (s69 lt 0)
let high_sum = high_sum + p69
meas tran s70 find vdiff at=6870.867p
meas tran p70 find v(pad) at=6870.867p
let errors = errors + (s70 gt 0)
let low_sum = low_sum + p70
meas tran s71 find vdiff at=6954.200p
meas tran p71 find v(pad) at=6954.200p
let errors = errors + (s71 gt 0)
let low_sum = low_sum + p71
meas tran s72 find vdiff at=7037.533p
meas tran p72 find v(pad) at=7037.533p
let errors = errors + (s72 lt 0)
let high_sum = high_sum + p72
meas tran s73 find vdiff at=7120.867p
meas tran p73 find v(pad) at=7120.867p
let errors = errors + (s73 lt 0)
let high_sum = high_sum + p73
meas tran s74 find vdiff at=7204.200p
meas tran p74 find v(pad) at=7204.200p
let errors = errors + (s74 gt 0)
let low_sum = low_sum + p74
meas tran s75 find vdiff at=7287.533p
meas tran p75 find v(pad) at=7287.533p
let errors = errors + (s75 lt 0)
let high_sum = high_sum + p75
meas tran s76 find vdiff at=7370.867p
meas tran p76 find v(pad) at=7370.867p
let errors = errors + (s76 lt 0)
let high_sum = high_sum + p76
meas tran s77 find vdiff at=7454.200p
meas tran p77 find v(pad) at=7454.200p
let errors = errors + (s77 gt 0)
let low_sum = low_sum + p77
meas tran s78 find vdiff at=7537.533p
meas tran p78 find v(pad) at=7537.533p
let errors = errors + (s78 lt 0)
let high_sum = high_sum + p78
meas tran s79 find vdiff at=7620.867p
meas tran p79 find v(pad) at=7620.867p
let errors = errors + (s79 gt 0)
let low_sum = low_sum + p79
meas tran s80 find vdiff at=7704.200p
meas tran p80 find v(pad) at=7704.200p
let errors = errors + (s80 lt 0)
let high_sum = high_sum + p80
meas tran s81 find vdiff at=7787.533p
meas tran p81 find v(pad) at=7787.533p
let errors = errors + (s81 lt 0)
let high_sum = high_sum + p81
meas tran s82 find vdiff at=7870.867p
meas tran p82 find v(pad) at=7870.867p
let errors = errors + (s82 gt 0)
let low_sum = low_sum + p82
meas tran s83 find vdiff at=7954.200p
meas tran p83 find v(pad) at=7954.200p
let errors = errors + (s83 lt 0)
let high_sum = high_sum + p83
meas tran s84 find vdiff at=8037.533p
meas tran p84 find v(pad) at=8037.533p
let errors = errors + (s84 lt 0)
let high_sum = high_sum + p84
meas tran s85 find vdiff at=8120.867p
meas tran p85 find v(pad) at=8120.867p
let errors = errors + (s85 lt 0)
let high_sum = high_sum + p85
meas tran s86 find vdiff at=8204.200p
meas tran p86 find v(pad) at=8204.200p
let errors = errors + (s86 lt 0)
let high_sum = high_sum + p86
meas tran s87 find vdiff at=8287.533p
meas tran p87 find v(pad) at=8287.533p
let errors = errors + (s87 gt 0)
let low_sum = low_sum + p87
meas tran s88 find vdiff at=8370.867p
meas tran p88 find v(pad) at=8370.867p
let errors = errors + (s88 lt 0)
let high_sum = high_sum + p88
meas tran s89 find vdiff at=8454.200p
meas tran p89 find v(pad) at=8454.200p
let errors = errors + (s89 lt 0)
let high_sum = high_sum + p89
meas tran s90 find vdiff at=8537.533p
meas tran p90 find v(pad) at=8537.533p
let errors = errors + (s90 gt 0)
let low_sum = low_sum + p90
meas tran s91 find vdiff at=8620.867p
meas tran p91 find v(pad) at=8620.867p
let errors = errors + (s91 gt 0)
let low_sum = low_sum + p91
meas tran s92 find vdiff at=8704.200p
meas tran p92 find v(pad) at=8704.200p
let errors = errors + (s92 gt 0)
let low_sum = low_sum + p92
meas tran s93 find vdiff at=8787.533p
meas tran p93 find v(pad) at=8787.533p
let errors = errors + (s93 lt 0)
let high_sum = high_sum + p93
meas tran s94 find vdiff at=8870.867p
meas tran p94 find v(pad) at=8870.867p
let errors = errors + (s94 lt 0)
let high_sum = high_sum + p94
meas tran s95 find vdiff at=8954.200p
meas tran p95 find v(pad) at=8954.200p
let errors = errors + (s95 gt 0)
let low_sum = low_sum + p95
meas tran s96 find vdiff at=9037.533p
meas tran p96 find v(pad) at=9037.533p
let errors = errors + (s96 lt 0)
let high_sum = high_sum + p96
meas tran s97 find vdiff at=9120.867p
meas tran p97 find v(pad) at=9120.867p
let errors = errors + (s97 gt 0)
let low_sum = low_sum + p97
meas tran s98 find vdiff at=9204.200p
meas tran p98 find v(pad) at=9204.200p
let errors = errors + (s98 gt 0)
let low_sum = low_sum + p98
meas tran s99 find vdiff at=9287.533p
meas tran p99 find v(pad) at=9287.533p
let errors = errors + (s99 lt 0)
let high_sum = high_sum + p99
meas tran s100 find vdiff at=9370.867p
meas tran p100 find v(pad) at=9370.867p
let errors = errors + (s100 gt 0)
let low_sum = low_sum + p100
meas tran s101 find vdiff at=9454.200p
meas tran p101 find v(pad) at=9454.200p
let errors = errors + (s101 lt 0)
let high_sum = high_sum + p101
meas tran s102 find vdiff at=9537.533p
meas tran p102 find v(pad) at=9537.533p
let errors = errors + (s102 lt 0)
let high_sum = high_sum + p102
meas tran s103 find vdiff at=9620.867p
meas tran p103 find v(pad) at=9620.867p
let errors = errors + (s103 lt 0)
let high_sum = high_sum + p103
meas tran s104 find vdiff at=9704.200p
meas tran p104 find v(pad) at=9704.200p
let errors = errors + (s104 gt 0)
let low_sum = low_sum + p104
meas tran s105 find vdiff at=9787.533p
meas tran p105 find v(pad) at=9787.533p
let errors = errors + (s105 lt 0)
let high_sum = high_sum + p105
meas tran s106 find vdiff at=9870.867p
meas tran p106 find v(pad) at=9870.867p
let errors = errors + (s106 lt 0)
let high_sum = high_sum + p106
meas tran s107 find vdiff at=9954.200p
meas tran p107 find v(pad) at=9954.200p
let errors = errors + (s107 lt 0)
let high_sum = high_sum + p107
meas tran s108 find vdiff at=10037.533p
meas tran p108 find v(pad) at=10037.533p
let errors = errors + (s108 gt 0)
let low_sum = low_sum + p108
meas tran s109 find vdiff at=10120.867p
meas tran p109 find v(pad) at=10120.867p
let errors = errors + (s109 gt 0)
let low_sum = low_sum + p109
meas tran s110 find vdiff at=10204.200p
meas tran p110 find v(pad) at=10204.200p
let errors = errors + (s110 lt 0)
let high_sum = high_sum + p110
meas tran s111 find vdiff at=10287.533p
meas tran p111 find v(pad) at=10287.533p
let errors = errors + (s111 lt 0)
let high_sum = high_sum + p111
meas tran s112 find vdiff at=10370.867p
meas tran p112 find v(pad) at=10370.867p
let errors = errors + (s112 gt 0)
let low_sum = low_sum + p112
meas tran s113 find vdiff at=10454.200p
meas tran p113 find v(pad) at=10454.200p
let errors = errors + (s113 gt 0)
let low_sum = low_sum + p113
meas tran s114 find vdiff at=10537.533p
meas tran p114 find v(pad) at=10537.533p
let errors = errors + (s114 lt 0)
let high_sum = high_sum + p114
meas tran s115 find vdiff at=10620.867p
meas tran p115 find v(pad) at=10620.867p
let errors = errors + (s115 gt 0)
let low_sum = low_sum + p115
meas tran s116 find vdiff at=10704.200p
meas tran p116 find v(pad) at=10704.200p
let errors = errors + (s116 lt 0)
let high_sum = high_sum + p116
meas tran s117 find vdiff at=10787.533p
meas tran p117 find v(pad) at=10787.533p
let errors = errors + (s117 gt 0)
let low_sum = low_sum + p117
meas tran s118 find vdiff at=10870.867p
meas tran p118 find v(pad) at=10870.867p
let errors = errors + (s118 lt 0)
let high_sum = high_sum + p118
meas tran s119 find vdiff at=10954.200p
meas tran p119 find v(pad) at=10954.200p
let errors = errors + (s119 gt 0)
let low_sum = low_sum + p119
meas tran s120 find vdiff at=11037.533p
meas tran p120 find v(pad) at=11037.533p
let errors = errors + (s120 lt 0)
let high_sum = high_sum + p120
meas tran s121 find vdiff at=11120.867p
meas tran p121 find v(pad) at=11120.867p
let errors = errors + (s121 lt 0)
let high_sum = high_sum + p121
meas tran s122 find vdiff at=11204.200p
meas tran p122 find v(pad) at=11204.200p
let errors = errors + (s122 lt 0)
let high_sum = high_sum + p122
meas tran s123 find vdiff at=11287.533p
meas tran p123 find v(pad) at=11287.533p
let errors = errors + (s123 lt 0)
let high_sum = high_sum + p123
meas tran s124 find vdiff at=11370.867p
meas tran p124 find v(pad) at=11370.867p
let errors = errors + (s124 lt 0)
let high_sum = high_sum + p124
meas tran s125 find vdiff at=11454.200p
meas tran p125 find v(pad) at=11454.200p
let errors = errors + (s125 lt 0)
let high_sum = high_sum + p125
meas tran s126 find vdiff at=11537.533p
meas tran p126 find v(pad) at=11537.533p
let errors = errors + (s126 lt 0)
let high_sum = high_sum + p126
meas tran s127 find vdiff at=11620.867p
meas tran p127 find v(pad) at=11620.867p
let errors = errors + (s127 gt 0)
let low_sum = low_sum + p127
let pad_high = high_sum / 64
let pad_low = low_sum / 64
let v10 = pad_low + 0.1 * (pad_high - pad_low)
let v90 = pad_low + 0.9 * (pad_high - pad_low)

* crossings against the ck grid; even boundaries open even bits (ck falling)
let even_sum = 0
let odd_sum = 0
let stray = 0
meas tran c6 when v(pad)=v(padn) cross=1 td=1454.200p
let o6 = c6 - 1.466667e-09
let stray = stray + (abs(o6 - 2.920e-11) gt 25p)
let even_sum = even_sum + o6
meas tran e6 trig v(pad) val=$&v10 rise=1 td=1470.867p targ v(pad) val=$&v90 rise=1 td=1470.867p
meas tran c7 when v(pad)=v(padn) cross=1 td=1537.533p
let o7 = c7 - 1.550000e-09
let stray = stray + (abs(o7 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o7
meas tran e7 trig v(pad) val=$&v90 fall=1 td=1554.200p targ v(pad) val=$&v10 fall=1 td=1554.200p
meas tran c12 when v(pad)=v(padn) cross=1 td=1954.200p
let o12 = c12 - 1.966667e-09
let stray = stray + (abs(o12 - 2.920e-11) gt 25p)
let even_sum = even_sum + o12
meas tran e12 trig v(pad) val=$&v10 rise=1 td=1970.867p targ v(pad) val=$&v90 rise=1 td=1970.867p
meas tran c14 when v(pad)=v(padn) cross=1 td=2120.867p
let o14 = c14 - 2.133333e-09
let stray = stray + (abs(o14 - 2.920e-11) gt 25p)
let even_sum = even_sum + o14
meas tran e14 trig v(pad) val=$&v90 fall=1 td=2137.533p targ v(pad) val=$&v10 fall=1 td=2137.533p
meas tran c18 when v(pad)=v(padn) cross=1 td=2454.200p
let o18 = c18 - 2.466667e-09
let stray = stray + (abs(o18 - 2.920e-11) gt 25p)
let even_sum = even_sum + o18
meas tran e18 trig v(pad) val=$&v10 rise=1 td=2470.867p targ v(pad) val=$&v90 rise=1 td=2470.867p
meas tran c19 when v(pad)=v(padn) cross=1 td=2537.533p
let o19 = c19 - 2.550000e-09
let stray = stray + (abs(o19 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o19
meas tran e19 trig v(pad) val=$&v90 fall=1 td=2554.200p targ v(pad) val=$&v10 fall=1 td=2554.200p
meas tran c20 when v(pad)=v(padn) cross=1 td=2620.867p
let o20 = c20 - 2.633333e-09
let stray = stray + (abs(o20 - 2.920e-11) gt 25p)
let even_sum = even_sum + o20
meas tran e20 trig v(pad) val=$&v10 rise=1 td=2637.533p targ v(pad) val=$&v90 rise=1 td=2637.533p
meas tran c21 when v(pad)=v(padn) cross=1 td=2704.200p
let o21 = c21 - 2.716667e-09
let stray = stray + (abs(o21 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o21
meas tran e21 trig v(pad) val=$&v90 fall=1 td=2720.867p targ v(pad) val=$&v10 fall=1 td=2720.867p
meas tran c24 when v(pad)=v(padn) cross=1 td=2954.200p
let o24 = c24 - 2.966667e-09
let stray = stray + (abs(o24 - 2.920e-11) gt 25p)
let even_sum = even_sum + o24
meas tran e24 trig v(pad) val=$&v10 rise=1 td=2970.867p targ v(pad) val=$&v90 rise=1 td=2970.867p
meas tran c28 when v(pad)=v(padn) cross=1 td=3287.533p
let o28 = c28 - 3.300000e-09
let stray = stray + (abs(o28 - 2.920e-11) gt 25p)
let even_sum = even_sum + o28
meas tran e28 trig v(pad) val=$&v90 fall=1 td=3304.200p targ v(pad) val=$&v10 fall=1 td=3304.200p
meas tran c30 when v(pad)=v(padn) cross=1 td=3454.200p
let o30 = c30 - 3.466667e-09
let stray = stray + (abs(o30 - 2.920e-11) gt 25p)
let even_sum = even_sum + o30
meas tran e30 trig v(pad) val=$&v10 rise=1 td=3470.867p targ v(pad) val=$&v90 rise=1 td=3470.867p
meas tran c31 when v(pad)=v(padn) cross=1 td=3537.533p
let o31 = c31 - 3.550000e-09
let stray = stray + (abs(o31 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o31
meas tran e31 trig v(pad) val=$&v90 fall=1 td=3554.200p targ v(pad) val=$&v10 fall=1 td=3554.200p
meas tran c34 when v(pad)=v(padn) cross=1 td=3787.533p
let o34 = c34 - 3.800000e-09
let stray = stray + (abs(o34 - 2.920e-11) gt 25p)
let even_sum = even_sum + o34
meas tran e34 trig v(pad) val=$&v10 rise=1 td=3804.200p targ v(pad) val=$&v90 rise=1 td=3804.200p
meas tran c35 when v(pad)=v(padn) cross=1 td=3870.867p
let o35 = c35 - 3.883333e-09
let stray = stray + (abs(o35 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o35
meas tran e35 trig v(pad) val=$&v90 fall=1 td=3887.533p targ v(pad) val=$&v10 fall=1 td=3887.533p
meas tran c36 when v(pad)=v(padn) cross=1 td=3954.200p
let o36 = c36 - 3.966667e-09
let stray = stray + (abs(o36 - 2.920e-11) gt 25p)
let even_sum = even_sum + o36
meas tran e36 trig v(pad) val=$&v10 rise=1 td=3970.867p targ v(pad) val=$&v90 rise=1 td=3970.867p
meas tran c38 when v(pad)=v(padn) cross=1 td=4120.867p
let o38 = c38 - 4.133333e-09
let stray = stray + (abs(o38 - 2.920e-11) gt 25p)
let even_sum = even_sum + o38
meas tran e38 trig v(pad) val=$&v90 fall=1 td=4137.533p targ v(pad) val=$&v10 fall=1 td=4137.533p
meas tran c40 when v(pad)=v(padn) cross=1 td=4287.533p
let o40 = c40 - 4.300000e-09
let stray = stray + (abs(o40 - 2.920e-11) gt 25p)
let even_sum = even_sum + o40
meas tran e40 trig v(pad) val=$&v10 rise=1 td=4304.200p targ v(pad) val=$&v90 rise=1 td=4304.200p
meas tran c43 when v(pad)=v(padn) cross=1 td=4537.533p
let o43 = c43 - 4.550000e-09
let stray = stray + (abs(o43 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o43
meas tran e43 trig v(pad) val=$&v90 fall=1 td=4554.200p targ v(pad) val=$&v10 fall=1 td=4554.200p
meas tran c44 when v(pad)=v(padn) cross=1 td=4620.867p
let o44 = c44 - 4.633333e-09
let stray = stray + (abs(o44 - 2.920e-11) gt 25p)
let even_sum = even_sum + o44
meas tran e44 trig v(pad) val=$&v10 rise=1 td=4637.533p targ v(pad) val=$&v90 rise=1 td=4637.533p
meas tran c45 when v(pad)=v(padn) cross=1 td=4704.200p
let o45 = c45 - 4.716667e-09
let stray = stray + (abs(o45 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o45
meas tran e45 trig v(pad) val=$&v90 fall=1 td=4720.867p targ v(pad) val=$&v10 fall=1 td=4720.867p
meas tran c46 when v(pad)=v(padn) cross=1 td=4787.533p
let o46 = c46 - 4.800000e-09
let stray = stray + (abs(o46 - 2.920e-11) gt 25p)
let even_sum = even_sum + o46
meas tran e46 trig v(pad) val=$&v10 rise=1 td=4804.200p targ v(pad) val=$&v90 rise=1 td=4804.200p
meas tran c47 when v(pad)=v(padn) cross=1 td=4870.867p
let o47 = c47 - 4.883333e-09
let stray = stray + (abs(o47 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o47
meas tran e47 trig v(pad) val=$&v90 fall=1 td=4887.533p targ v(pad) val=$&v10 fall=1 td=4887.533p
meas tran c49 when v(pad)=v(padn) cross=1 td=5037.533p
let o49 = c49 - 5.050000e-09
let stray = stray + (abs(o49 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o49
meas tran e49 trig v(pad) val=$&v10 rise=1 td=5054.200p targ v(pad) val=$&v90 rise=1 td=5054.200p
meas tran c54 when v(pad)=v(padn) cross=1 td=5454.200p
let o54 = c54 - 5.466667e-09
let stray = stray + (abs(o54 - 2.920e-11) gt 25p)
let even_sum = even_sum + o54
meas tran e54 trig v(pad) val=$&v90 fall=1 td=5470.867p targ v(pad) val=$&v10 fall=1 td=5470.867p
meas tran c55 when v(pad)=v(padn) cross=1 td=5537.533p
let o55 = c55 - 5.550000e-09
let stray = stray + (abs(o55 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o55
meas tran e55 trig v(pad) val=$&v10 rise=1 td=5554.200p targ v(pad) val=$&v90 rise=1 td=5554.200p
meas tran c56 when v(pad)=v(padn) cross=1 td=5620.867p
let o56 = c56 - 5.633333e-09
let stray = stray + (abs(o56 - 2.920e-11) gt 25p)
let even_sum = even_sum + o56
meas tran e56 trig v(pad) val=$&v90 fall=1 td=5637.533p targ v(pad) val=$&v10 fall=1 td=5637.533p
meas tran c60 when v(pad)=v(padn) cross=1 td=5954.200p
let o60 = c60 - 5.966667e-09
let stray = stray + (abs(o60 - 2.920e-11) gt 25p)
let even_sum = even_sum + o60
meas tran e60 trig v(pad) val=$&v10 rise=1 td=5970.867p targ v(pad) val=$&v90 rise=1 td=5970.867p
meas tran c63 when v(pad)=v(padn) cross=1 td=6204.200p
let o63 = c63 - 6.216667e-09
let stray = stray + (abs(o63 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o63
meas tran e63 trig v(pad) val=$&v90 fall=1 td=6220.867p targ v(pad) val=$&v10 fall=1 td=6220.867p
meas tran c66 when v(pad)=v(padn) cross=1 td=6454.200p
let o66 = c66 - 6.466667e-09
let stray = stray + (abs(o66 - 2.920e-11) gt 25p)
let even_sum = even_sum + o66
meas tran e66 trig v(pad) val=$&v10 rise=1 td=6470.867p targ v(pad) val=$&v90 rise=1 td=6470.867p
meas tran c67 when v(pad)=v(padn) cross=1 td=6537.533p
let o67 = c67 - 6.550000e-09
let stray = stray + (abs(o67 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o67
meas tran e67 trig v(pad) val=$&v90 fall=1 td=6554.200p targ v(pad) val=$&v10 fall=1 td=6554.200p
meas tran c69 when v(pad)=v(padn) cross=1 td=6704.200p
let o69 = c69 - 6.716667e-09
let stray = stray + (abs(o69 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o69
meas tran e69 trig v(pad) val=$&v10 rise=1 td=6720.867p targ v(pad) val=$&v90 rise=1 td=6720.867p
meas tran c70 when v(pad)=v(padn) cross=1 td=6787.533p
let o70 = c70 - 6.800000e-09
let stray = stray + (abs(o70 - 2.920e-11) gt 25p)
let even_sum = even_sum + o70
meas tran e70 trig v(pad) val=$&v90 fall=1 td=6804.200p targ v(pad) val=$&v10 fall=1 td=6804.200p
meas tran c72 when v(pad)=v(padn) cross=1 td=6954.200p
let o72 = c72 - 6.966667e-09
let stray = stray + (abs(o72 - 2.920e-11) gt 25p)
let even_sum = even_sum + o72
meas tran e72 trig v(pad) val=$&v10 rise=1 td=6970.867p targ v(pad) val=$&v90 rise=1 td=6970.867p
meas tran c74 when v(pad)=v(padn) cross=1 td=7120.867p
let o74 = c74 - 7.133333e-09
let stray = stray + (abs(o74 - 2.920e-11) gt 25p)
let even_sum = even_sum + o74
meas tran e74 trig v(pad) val=$&v90 fall=1 td=7137.533p targ v(pad) val=$&v10 fall=1 td=7137.533p
meas tran c75 when v(pad)=v(padn) cross=1 td=7204.200p
let o75 = c75 - 7.216667e-09
let stray = stray + (abs(o75 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o75
meas tran e75 trig v(pad) val=$&v10 rise=1 td=7220.867p targ v(pad) val=$&v90 rise=1 td=7220.867p
meas tran c77 when v(pad)=v(padn) cross=1 td=7370.867p
let o77 = c77 - 7.383333e-09
let stray = stray + (abs(o77 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o77
meas tran e77 trig v(pad) val=$&v90 fall=1 td=7387.533p targ v(pad) val=$&v10 fall=1 td=7387.533p
meas tran c78 when v(pad)=v(padn) cross=1 td=7454.200p
let o78 = c78 - 7.466667e-09
let stray = stray + (abs(o78 - 2.920e-11) gt 25p)
let even_sum = even_sum + o78
meas tran e78 trig v(pad) val=$&v10 rise=1 td=7470.867p targ v(pad) val=$&v90 rise=1 td=7470.867p
meas tran c79 when v(pad)=v(padn) cross=1 td=7537.533p
let o79 = c79 - 7.550000e-09
let stray = stray + (abs(o79 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o79
meas tran e79 trig v(pad) val=$&v90 fall=1 td=7554.200p targ v(pad) val=$&v10 fall=1 td=7554.200p
meas tran c80 when v(pad)=v(padn) cross=1 td=7620.867p
let o80 = c80 - 7.633333e-09
let stray = stray + (abs(o80 - 2.920e-11) gt 25p)
let even_sum = even_sum + o80
meas tran e80 trig v(pad) val=$&v10 rise=1 td=7637.533p targ v(pad) val=$&v90 rise=1 td=7637.533p
meas tran c82 when v(pad)=v(padn) cross=1 td=7787.533p
let o82 = c82 - 7.800000e-09
let stray = stray + (abs(o82 - 2.920e-11) gt 25p)
let even_sum = even_sum + o82
meas tran e82 trig v(pad) val=$&v90 fall=1 td=7804.200p targ v(pad) val=$&v10 fall=1 td=7804.200p
meas tran c83 when v(pad)=v(padn) cross=1 td=7870.867p
let o83 = c83 - 7.883333e-09
let stray = stray + (abs(o83 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o83
meas tran e83 trig v(pad) val=$&v10 rise=1 td=7887.533p targ v(pad) val=$&v90 rise=1 td=7887.533p
meas tran c87 when v(pad)=v(padn) cross=1 td=8204.200p
let o87 = c87 - 8.216667e-09
let stray = stray + (abs(o87 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o87
meas tran e87 trig v(pad) val=$&v90 fall=1 td=8220.867p targ v(pad) val=$&v10 fall=1 td=8220.867p
meas tran c88 when v(pad)=v(padn) cross=1 td=8287.533p
let o88 = c88 - 8.300000e-09
let stray = stray + (abs(o88 - 2.920e-11) gt 25p)
let even_sum = even_sum + o88
meas tran e88 trig v(pad) val=$&v10 rise=1 td=8304.200p targ v(pad) val=$&v90 rise=1 td=8304.200p
meas tran c90 when v(pad)=v(padn) cross=1 td=8454.200p
let o90 = c90 - 8.466667e-09
let stray = stray + (abs(o90 - 2.920e-11) gt 25p)
let even_sum = even_sum + o90
meas tran e90 trig v(pad) val=$&v90 fall=1 td=8470.867p targ v(pad) val=$&v10 fall=1 td=8470.867p
meas tran c93 when v(pad)=v(padn) cross=1 td=8704.200p
let o93 = c93 - 8.716667e-09
let stray = stray + (abs(o93 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o93
meas tran e93 trig v(pad) val=$&v10 rise=1 td=8720.867p targ v(pad) val=$&v90 rise=1 td=8720.867p
meas tran c95 when v(pad)=v(padn) cross=1 td=8870.867p
let o95 = c95 - 8.883333e-09
let stray = stray + (abs(o95 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o95
meas tran e95 trig v(pad) val=$&v90 fall=1 td=8887.533p targ v(pad) val=$&v10 fall=1 td=8887.533p
meas tran c96 when v(pad)=v(padn) cross=1 td=8954.200p
let o96 = c96 - 8.966667e-09
let stray = stray + (abs(o96 - 2.920e-11) gt 25p)
let even_sum = even_sum + o96
meas tran e96 trig v(pad) val=$&v10 rise=1 td=8970.867p targ v(pad) val=$&v90 rise=1 td=8970.867p
meas tran c97 when v(pad)=v(padn) cross=1 td=9037.533p
let o97 = c97 - 9.050000e-09
let stray = stray + (abs(o97 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o97
meas tran e97 trig v(pad) val=$&v90 fall=1 td=9054.200p targ v(pad) val=$&v10 fall=1 td=9054.200p
meas tran c99 when v(pad)=v(padn) cross=1 td=9204.200p
let o99 = c99 - 9.216667e-09
let stray = stray + (abs(o99 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o99
meas tran e99 trig v(pad) val=$&v10 rise=1 td=9220.867p targ v(pad) val=$&v90 rise=1 td=9220.867p
meas tran c100 when v(pad)=v(padn) cross=1 td=9287.533p
let o100 = c100 - 9.300000e-09
let stray = stray + (abs(o100 - 2.920e-11) gt 25p)
let even_sum = even_sum + o100
meas tran e100 trig v(pad) val=$&v90 fall=1 td=9304.200p targ v(pad) val=$&v10 fall=1 td=9304.200p
meas tran c101 when v(pad)=v(padn) cross=1 td=9370.867p
let o101 = c101 - 9.383333e-09
let stray = stray + (abs(o101 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o101
meas tran e101 trig v(pad) val=$&v10 rise=1 td=9387.533p targ v(pad) val=$&v90 rise=1 td=9387.533p
meas tran c104 when v(pad)=v(padn) cross=1 td=9620.867p
let o104 = c104 - 9.633333e-09
let stray = stray + (abs(o104 - 2.920e-11) gt 25p)
let even_sum = even_sum + o104
meas tran e104 trig v(pad) val=$&v90 fall=1 td=9637.533p targ v(pad) val=$&v10 fall=1 td=9637.533p
meas tran c105 when v(pad)=v(padn) cross=1 td=9704.200p
let o105 = c105 - 9.716667e-09
let stray = stray + (abs(o105 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o105
meas tran e105 trig v(pad) val=$&v10 rise=1 td=9720.867p targ v(pad) val=$&v90 rise=1 td=9720.867p
meas tran c108 when v(pad)=v(padn) cross=1 td=9954.200p
let o108 = c108 - 9.966667e-09
let stray = stray + (abs(o108 - 2.920e-11) gt 25p)
let even_sum = even_sum + o108
meas tran e108 trig v(pad) val=$&v90 fall=1 td=9970.867p targ v(pad) val=$&v10 fall=1 td=9970.867p
meas tran c110 when v(pad)=v(padn) cross=1 td=10120.867p
let o110 = c110 - 1.013333e-08
let stray = stray + (abs(o110 - 2.920e-11) gt 25p)
let even_sum = even_sum + o110
meas tran e110 trig v(pad) val=$&v10 rise=1 td=10137.533p targ v(pad) val=$&v90 rise=1 td=10137.533p
meas tran c112 when v(pad)=v(padn) cross=1 td=10287.533p
let o112 = c112 - 1.030000e-08
let stray = stray + (abs(o112 - 2.920e-11) gt 25p)
let even_sum = even_sum + o112
meas tran e112 trig v(pad) val=$&v90 fall=1 td=10304.200p targ v(pad) val=$&v10 fall=1 td=10304.200p
meas tran c114 when v(pad)=v(padn) cross=1 td=10454.200p
let o114 = c114 - 1.046667e-08
let stray = stray + (abs(o114 - 2.920e-11) gt 25p)
let even_sum = even_sum + o114
meas tran e114 trig v(pad) val=$&v10 rise=1 td=10470.867p targ v(pad) val=$&v90 rise=1 td=10470.867p
meas tran c115 when v(pad)=v(padn) cross=1 td=10537.533p
let o115 = c115 - 1.055000e-08
let stray = stray + (abs(o115 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o115
meas tran e115 trig v(pad) val=$&v90 fall=1 td=10554.200p targ v(pad) val=$&v10 fall=1 td=10554.200p
meas tran c116 when v(pad)=v(padn) cross=1 td=10620.867p
let o116 = c116 - 1.063333e-08
let stray = stray + (abs(o116 - 2.920e-11) gt 25p)
let even_sum = even_sum + o116
meas tran e116 trig v(pad) val=$&v10 rise=1 td=10637.533p targ v(pad) val=$&v90 rise=1 td=10637.533p
meas tran c117 when v(pad)=v(padn) cross=1 td=10704.200p
let o117 = c117 - 1.071667e-08
let stray = stray + (abs(o117 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o117
meas tran e117 trig v(pad) val=$&v90 fall=1 td=10720.867p targ v(pad) val=$&v10 fall=1 td=10720.867p
meas tran c118 when v(pad)=v(padn) cross=1 td=10787.533p
let o118 = c118 - 1.080000e-08
let stray = stray + (abs(o118 - 2.920e-11) gt 25p)
let even_sum = even_sum + o118
meas tran e118 trig v(pad) val=$&v10 rise=1 td=10804.200p targ v(pad) val=$&v90 rise=1 td=10804.200p
meas tran c119 when v(pad)=v(padn) cross=1 td=10870.867p
let o119 = c119 - 1.088333e-08
let stray = stray + (abs(o119 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o119
meas tran e119 trig v(pad) val=$&v90 fall=1 td=10887.533p targ v(pad) val=$&v10 fall=1 td=10887.533p
meas tran c120 when v(pad)=v(padn) cross=1 td=10954.200p
let o120 = c120 - 1.096667e-08
let stray = stray + (abs(o120 - 2.920e-11) gt 25p)
let even_sum = even_sum + o120
meas tran e120 trig v(pad) val=$&v10 rise=1 td=10970.867p targ v(pad) val=$&v90 rise=1 td=10970.867p
meas tran c127 when v(pad)=v(padn) cross=1 td=11537.533p
let o127 = c127 - 1.155000e-08
let stray = stray + (abs(o127 - 2.920e-11) gt 25p)
let odd_sum = odd_sum + o127
meas tran e127 trig v(pad) val=$&v90 fall=1 td=11554.200p targ v(pad) val=$&v10 fall=1 td=11554.200p
let even_mean = even_sum / 36
let odd_mean = odd_sum / 28
let pad_delay = (even_sum + odd_sum) / 64
let duty_error = odd_mean - even_mean
compose rises values $&e6 $&e12 $&e18 $&e20 $&e24 $&e30 $&e34 $&e36 $&e40 $&e44 $&e46 $&e49 $&e55 $&e60 $&e66 $&e69 $&e72 $&e75 $&e78 $&e80 $&e83 $&e88 $&e93 $&e96 $&e99 $&e101 $&e105 $&e110 $&e114 $&e116 $&e118 $&e120
compose falls values $&e7 $&e14 $&e19 $&e21 $&e28 $&e31 $&e35 $&e38 $&e43 $&e45 $&e47 $&e54 $&e56 $&e63 $&e67 $&e70 $&e74 $&e77 $&e79 $&e82 $&e87 $&e90 $&e95 $&e97 $&e100 $&e104 $&e108 $&e112 $&e115 $&e117 $&e119 $&e127
let rise_max = vecmax(rises)
let fall_max = vecmax(falls)
let rise_mean = mean(rises)
let fall_mean = mean(falls)

* currents over whole words
meas tran pad_avg avg v(pad) from=1633.333p to=10966.667p
meas tran padn_avg avg v(padn) from=1633.333p to=10966.667p
meas tran supply avg i(vdd) from=1633.333p to=10966.667p
meas tran ibias avg i(vib) from=1633.333p to=10966.667p
let internal = (2 * supply_v - pad_avg - padn_avg) / rint
let tail = internal + (2 * supply_v - pad_avg - padn_avg) / 50
let supply_ma = -supply * 1e3
let tail_ma = tail * 1e3
let logic_ma = (-supply - internal) * 1e3
let ib_ua = ibias * 1e6

* stage data against the select edges: y after a ck rise, x after the ck rise that
* moves c3 up (ck edges are the time grid)
meas tran ty0_1 when v(xtx.y0)=$&vhalf cross=1 td=1633.333p
let ty0_1 = ty0_1 - 3.833333e-10 - 1.666667e-10 * floor((ty0_1 - 3.833333e-10) / 1.666667e-10)
meas tran ty0_2 when v(xtx.y0)=$&vhalf cross=2 td=1633.333p
let ty0_2 = ty0_2 - 3.833333e-10 - 1.666667e-10 * floor((ty0_2 - 3.833333e-10) / 1.666667e-10)
meas tran ty0_3 when v(xtx.y0)=$&vhalf cross=3 td=1633.333p
let ty0_3 = ty0_3 - 3.833333e-10 - 1.666667e-10 * floor((ty0_3 - 3.833333e-10) / 1.666667e-10)
meas tran ty1_1 when v(xtx.y1)=$&vhalf cross=1 td=1633.333p
let ty1_1 = ty1_1 - 3.833333e-10 - 1.666667e-10 * floor((ty1_1 - 3.833333e-10) / 1.666667e-10)
meas tran ty1_2 when v(xtx.y1)=$&vhalf cross=2 td=1633.333p
let ty1_2 = ty1_2 - 3.833333e-10 - 1.666667e-10 * floor((ty1_2 - 3.833333e-10) / 1.666667e-10)
meas tran ty1_3 when v(xtx.y1)=$&vhalf cross=3 td=1633.333p
let ty1_3 = ty1_3 - 3.833333e-10 - 1.666667e-10 * floor((ty1_3 - 3.833333e-10) / 1.666667e-10)
meas tran tx0_1 when v(xtx.x0)=$&vhalf cross=1 td=1633.333p
let tx0_1 = tx0_1 - 3.833333e-10 - 3.333333e-10 * floor((tx0_1 - 3.833333e-10) / 3.333333e-10)
meas tran tx0_2 when v(xtx.x0)=$&vhalf cross=2 td=1633.333p
let tx0_2 = tx0_2 - 3.833333e-10 - 3.333333e-10 * floor((tx0_2 - 3.833333e-10) / 3.333333e-10)
meas tran tx0_3 when v(xtx.x0)=$&vhalf cross=3 td=1633.333p
let tx0_3 = tx0_3 - 3.833333e-10 - 3.333333e-10 * floor((tx0_3 - 3.833333e-10) / 3.333333e-10)
meas tran tx1_1 when v(xtx.x1)=$&vhalf cross=1 td=1633.333p
let tx1_1 = tx1_1 - 3.833333e-10 - 3.333333e-10 * floor((tx1_1 - 3.833333e-10) / 3.333333e-10)
meas tran tx1_2 when v(xtx.x1)=$&vhalf cross=2 td=1633.333p
let tx1_2 = tx1_2 - 3.833333e-10 - 3.333333e-10 * floor((tx1_2 - 3.833333e-10) / 3.333333e-10)
meas tran tx1_3 when v(xtx.x1)=$&vhalf cross=3 td=1633.333p
let tx1_3 = tx1_3 - 3.833333e-10 - 3.333333e-10 * floor((tx1_3 - 3.833333e-10) / 3.333333e-10)
meas tran tx2_1 when v(xtx.x2)=$&vhalf cross=1 td=1633.333p
let tx2_1 = tx2_1 - 3.833333e-10 - 3.333333e-10 * floor((tx2_1 - 3.833333e-10) / 3.333333e-10)
meas tran tx2_2 when v(xtx.x2)=$&vhalf cross=2 td=1633.333p
let tx2_2 = tx2_2 - 3.833333e-10 - 3.333333e-10 * floor((tx2_2 - 3.833333e-10) / 3.333333e-10)
meas tran tx2_3 when v(xtx.x2)=$&vhalf cross=3 td=1633.333p
let tx2_3 = tx2_3 - 3.833333e-10 - 3.333333e-10 * floor((tx2_3 - 3.833333e-10) / 3.333333e-10)
meas tran tx3_1 when v(xtx.x3)=$&vhalf cross=1 td=1633.333p
let tx3_1 = tx3_1 - 3.833333e-10 - 3.333333e-10 * floor((tx3_1 - 3.833333e-10) / 3.333333e-10)
meas tran tx3_2 when v(xtx.x3)=$&vhalf cross=2 td=1633.333p
let tx3_2 = tx3_2 - 3.833333e-10 - 3.333333e-10 * floor((tx3_2 - 3.833333e-10) / 3.333333e-10)
meas tran tx3_3 when v(xtx.x3)=$&vhalf cross=3 td=1633.333p
let tx3_3 = tx3_3 - 3.833333e-10 - 3.333333e-10 * floor((tx3_3 - 3.833333e-10) / 3.333333e-10)
compose hr_data values $&ty0_1 $&ty0_2 $&ty0_3 $&ty1_1 $&ty1_2 $&ty1_3
compose m3_data values $&tx0_1 $&tx0_2 $&tx0_3 $&tx1_1 $&tx1_2 $&tx1_3 $&tx2_1 $&tx2_2 $&tx2_3 $&tx3_1 $&tx3_2 $&tx3_3
let hr_data_delay = vecmax(hr_data)
let m3_data_delay = vecmax(m3_data)

* 10-90 % edges of the mux outputs, each timed from 15 ps before its 50 % point
* A net that feeds a retiming latch dips when the latch opens onto the old bit.
let c10 = 0.1 * supply_v
let c90 = 0.9 * supply_v
meas tran hqx0r0 when v(xtx.x0)=$&vhalf rise=1 td=1633.333p
let bqx0r0 = hqx0r0 - 15p
meas tran qx0r0 trig v(xtx.x0) val=$&c10 rise=1 td=$&bqx0r0 targ v(xtx.x0) val=$&c90 rise=1 td=$&bqx0r0
meas tran hqx0r1 when v(xtx.x0)=$&vhalf rise=1 td=6300.000p
let bqx0r1 = hqx0r1 - 15p
meas tran qx0r1 trig v(xtx.x0) val=$&c10 rise=1 td=$&bqx0r1 targ v(xtx.x0) val=$&c90 rise=1 td=$&bqx0r1
meas tran hqx0f0 when v(xtx.x0)=$&vhalf fall=1 td=1633.333p
let bqx0f0 = hqx0f0 - 15p
meas tran qx0f0 trig v(xtx.x0) val=$&c90 fall=1 td=$&bqx0f0 targ v(xtx.x0) val=$&c10 fall=1 td=$&bqx0f0
meas tran hqx0f1 when v(xtx.x0)=$&vhalf fall=1 td=6300.000p
let bqx0f1 = hqx0f1 - 15p
meas tran qx0f1 trig v(xtx.x0) val=$&c90 fall=1 td=$&bqx0f1 targ v(xtx.x0) val=$&c10 fall=1 td=$&bqx0f1
meas tran hqx3r0 when v(xtx.x3)=$&vhalf rise=1 td=1633.333p
let bqx3r0 = hqx3r0 - 15p
meas tran qx3r0 trig v(xtx.x3) val=$&c10 rise=1 td=$&bqx3r0 targ v(xtx.x3) val=$&c90 rise=1 td=$&bqx3r0
meas tran hqx3r1 when v(xtx.x3)=$&vhalf rise=1 td=6300.000p
let bqx3r1 = hqx3r1 - 15p
meas tran qx3r1 trig v(xtx.x3) val=$&c10 rise=1 td=$&bqx3r1 targ v(xtx.x3) val=$&c90 rise=1 td=$&bqx3r1
meas tran hqx3f0 when v(xtx.x3)=$&vhalf fall=1 td=1633.333p
let bqx3f0 = hqx3f0 - 15p
meas tran qx3f0 trig v(xtx.x3) val=$&c90 fall=1 td=$&bqx3f0 targ v(xtx.x3) val=$&c10 fall=1 td=$&bqx3f0
meas tran hqx3f1 when v(xtx.x3)=$&vhalf fall=1 td=6300.000p
let bqx3f1 = hqx3f1 - 15p
meas tran qx3f1 trig v(xtx.x3) val=$&c90 fall=1 td=$&bqx3f1 targ v(xtx.x3) val=$&c10 fall=1 td=$&bqx3f1
meas tran hqy0r0 when v(xtx.y0)=$&vhalf rise=1 td=1633.333p
let bqy0r0 = hqy0r0 - 15p
meas tran qy0r0 trig v(xtx.y0) val=$&c10 rise=1 td=$&bqy0r0 targ v(xtx.y0) val=$&c90 rise=1 td=$&bqy0r0
meas tran hqy0r1 when v(xtx.y0)=$&vhalf rise=1 td=6300.000p
let bqy0r1 = hqy0r1 - 15p
meas tran qy0r1 trig v(xtx.y0) val=$&c10 rise=1 td=$&bqy0r1 targ v(xtx.y0) val=$&c90 rise=1 td=$&bqy0r1
meas tran hqy0f0 when v(xtx.y0)=$&vhalf fall=1 td=1633.333p
let bqy0f0 = hqy0f0 - 15p
meas tran qy0f0 trig v(xtx.y0) val=$&c90 fall=1 td=$&bqy0f0 targ v(xtx.y0) val=$&c10 fall=1 td=$&bqy0f0
meas tran hqy0f1 when v(xtx.y0)=$&vhalf fall=1 td=6300.000p
let bqy0f1 = hqy0f1 - 15p
meas tran qy0f1 trig v(xtx.y0) val=$&c90 fall=1 td=$&bqy0f1 targ v(xtx.y0) val=$&c10 fall=1 td=$&bqy0f1
meas tran hqy1r0 when v(xtx.y1)=$&vhalf rise=1 td=1633.333p
let bqy1r0 = hqy1r0 - 15p
meas tran qy1r0 trig v(xtx.y1) val=$&c10 rise=1 td=$&bqy1r0 targ v(xtx.y1) val=$&c90 rise=1 td=$&bqy1r0
meas tran hqy1r1 when v(xtx.y1)=$&vhalf rise=1 td=6300.000p
let bqy1r1 = hqy1r1 - 15p
meas tran qy1r1 trig v(xtx.y1) val=$&c10 rise=1 td=$&bqy1r1 targ v(xtx.y1) val=$&c90 rise=1 td=$&bqy1r1
meas tran hqy1f0 when v(xtx.y1)=$&vhalf fall=1 td=1633.333p
let bqy1f0 = hqy1f0 - 15p
meas tran qy1f0 trig v(xtx.y1) val=$&c90 fall=1 td=$&bqy1f0 targ v(xtx.y1) val=$&c10 fall=1 td=$&bqy1f0
meas tran hqy1f1 when v(xtx.y1)=$&vhalf fall=1 td=6300.000p
let bqy1f1 = hqy1f1 - 15p
meas tran qy1f1 trig v(xtx.y1) val=$&c90 fall=1 td=$&bqy1f1 targ v(xtx.y1) val=$&c10 fall=1 td=$&bqy1f1
meas tran hqhpr0 when v(xtx.hp)=$&vhalf rise=1 td=1633.333p
let bqhpr0 = hqhpr0 - 15p
meas tran qhpr0 trig v(xtx.hp) val=$&c10 rise=1 td=$&bqhpr0 targ v(xtx.hp) val=$&c90 rise=1 td=$&bqhpr0
meas tran hqhpr1 when v(xtx.hp)=$&vhalf rise=1 td=6300.000p
let bqhpr1 = hqhpr1 - 15p
meas tran qhpr1 trig v(xtx.hp) val=$&c10 rise=1 td=$&bqhpr1 targ v(xtx.hp) val=$&c90 rise=1 td=$&bqhpr1
meas tran hqhpf0 when v(xtx.hp)=$&vhalf fall=1 td=1633.333p
let bqhpf0 = hqhpf0 - 15p
meas tran qhpf0 trig v(xtx.hp) val=$&c90 fall=1 td=$&bqhpf0 targ v(xtx.hp) val=$&c10 fall=1 td=$&bqhpf0
meas tran hqhpf1 when v(xtx.hp)=$&vhalf fall=1 td=6300.000p
let bqhpf1 = hqhpf1 - 15p
meas tran qhpf1 trig v(xtx.hp) val=$&c90 fall=1 td=$&bqhpf1 targ v(xtx.hp) val=$&c10 fall=1 td=$&bqhpf1
meas tran hqhnr0 when v(xtx.hn)=$&vhalf rise=1 td=1633.333p
let bqhnr0 = hqhnr0 - 15p
meas tran qhnr0 trig v(xtx.hn) val=$&c10 rise=1 td=$&bqhnr0 targ v(xtx.hn) val=$&c90 rise=1 td=$&bqhnr0
meas tran hqhnr1 when v(xtx.hn)=$&vhalf rise=1 td=6300.000p
let bqhnr1 = hqhnr1 - 15p
meas tran qhnr1 trig v(xtx.hn) val=$&c10 rise=1 td=$&bqhnr1 targ v(xtx.hn) val=$&c90 rise=1 td=$&bqhnr1
meas tran hqhnf0 when v(xtx.hn)=$&vhalf fall=1 td=1633.333p
let bqhnf0 = hqhnf0 - 15p
meas tran qhnf0 trig v(xtx.hn) val=$&c90 fall=1 td=$&bqhnf0 targ v(xtx.hn) val=$&c10 fall=1 td=$&bqhnf0
meas tran hqhnf1 when v(xtx.hn)=$&vhalf fall=1 td=6300.000p
let bqhnf1 = hqhnf1 - 15p
meas tran qhnf1 trig v(xtx.hn) val=$&c90 fall=1 td=$&bqhnf1 targ v(xtx.hn) val=$&c10 fall=1 td=$&bqhnf1
compose mux_edges values $&qx0r0 $&qx0r1 $&qx0f0 $&qx0f1 $&qx3r0 $&qx3r1 $&qx3f0 $&qx3f1 $&qy0r0 $&qy0r1 $&qy0f0 $&qy0f1 $&qy1r0 $&qy1r1 $&qy1f0 $&qy1f1
compose hr_edges values $&qhpr0 $&qhpr1 $&qhpf0 $&qhpf1 $&qhnr0 $&qhnr1 $&qhnf0 $&qhnf1
let mux_edge = vecmax(mux_edges)
let hr_edge = vecmax(hr_edges)

* divider start and latency
meas tran sclk_rise when v(sclk)=$&vhalf rise=1 td=300.000p
let sclk_delay = sclk_rise - 3.833333e-10
let latency = 3.750000e-10 + pad_delay

let checked = 128
echo "bits_checked = $&checked"
echo "bit_errors = $&errors"
echo "stray_crossings = $&stray"
echo "pad_high_v = $&pad_high"
echo "pad_low_v = $&pad_low"
echo "pad_rise_max_ps = $&rise_max"
echo "pad_fall_max_ps = $&fall_max"
echo "pad_rise_mean_ps = $&rise_mean"
echo "pad_fall_mean_ps = $&fall_mean"
echo "pad_delay_ps = $&pad_delay"
echo "duty_error_ps = $&duty_error"
echo "tail_ma = $&tail_ma"
echo "supply_ma = $&supply_ma"
echo "logic_predriver_ma = $&logic_ma"
echo "ib_ua = $&ib_ua"
echo "sclk_delay_ps = $&sclk_delay"
echo "latency_ps = $&latency"
echo "hr_data_delay_ps = $&hr_data_delay"
echo "m3_data_delay_ps = $&m3_data_delay"
echo "mux_edge_max_ps = $&mux_edge"
echo "hr_edge_max_ps = $&hr_edge"
echo run_done
.endc
.end
