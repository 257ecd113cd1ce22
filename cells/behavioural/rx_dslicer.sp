* rx_dslicer, behavioural stand-in: tracks while clk is low, regenerates and holds while clk is high
.subckt rx_dslicer inp inn clk clkb outp outn t0 t1 t2 t3 t4 t5 ib en vdd vss
Rib ib vss 15k
* a positive trim code lowers the threshold, as in the transistor cell
Bt ofs vss V = -2.5m*((v(t0)>0.35?1:0) + 2*(v(t1)>0.35?1:0) + 4*(v(t2)>0.35?1:0) + 8*(v(t3)>0.35?1:0) + 16*(v(t4)>0.35?1:0) - 32*(v(t5)>0.35?1:0))
BGs vss s I = v(clk) > 0.35 ? 1m*(0.15*tanh(v(s)*40) - v(s)) : 1m*(0.15*tanh((v(inp)-v(inn)-v(ofs))*20) - v(s))
Cs s vss 4f
Bp outp vss V = v(vdd) - 0.15 + v(s)
Bn outn vss V = v(vdd) - 0.15 - v(s)
.ends rx_dslicer
