* rx_s2d, behavioural stand-in: gain 2, 8 GHz pole, signed trim of 2.5 mV steps
.subckt rx_s2d in vref outp outn t0 t1 t2 t3 t4 t5 cal ib en vdd vss
Rib ib vss 15k
Bt trim vss V = 2.5m*((v(t0)>0.35?1:0) + 2*(v(t1)>0.35?1:0) + 4*(v(t2)>0.35?1:0) + 8*(v(t3)>0.35?1:0) + 16*(v(t4)>0.35?1:0) - 32*(v(t5)>0.35?1:0))
Bd d vss V = 2*(v(in) - (v(cal)>0.35 ? v(in) : v(vref)) + v(trim))
Rd d df 1k
Cd df vss 20f
Bp outp vss V = v(vdd) - 0.15 + v(df)/2
Bn outn vss V = v(vdd) - 0.15 - v(df)/2
.ends rx_s2d
