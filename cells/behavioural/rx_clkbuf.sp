* rx_clkbuf, behavioural stand-in: delay of 30 ps plus 1.5 ps per code, gated 6 GHz outputs
.subckt rx_clkbuf ck ckb p0 p1 p2 p3 p4 p5 clk0 clk180 cku cku_b en vdd vss
Bc code vss V = (v(p0)>0.35?1:0) + 2*(v(p1)>0.35?1:0) + 4*(v(p2)>0.35?1:0) + 8*(v(p3)>0.35?1:0) + 16*(v(p4)>0.35?1:0) + 32*(v(p5)>0.35?1:0)
Bd d vss V = tanh((v(ck)-v(ckb))*10)
BGd vss dl I = 1f*(v(d) - v(dl))/(10p + 1.5p*v(code))
Cd dl vss 1f
Bu cku vss V = 0.35 + 0.35*tanh(v(dl)*20)
Bub cku_b vss V = 0.35 - 0.35*tanh(v(dl)*20)
B0 clk0 vss V = v(en) > 0.35 ? v(cku) : 0
B180 clk180 vss V = v(en) > 0.35 ? v(cku_b) : 0
.ends rx_clkbuf
