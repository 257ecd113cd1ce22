* rx_clkbuf, behavioural stand-in: eight RC and comparator stages, 1.5 ps of delay per code, gated 6 GHz outputs
.subckt rx_clkbuf ck ckb p0 p1 p2 p3 p4 p5 clk0 clk180 cku cku_b en vdd vss
Bc code vss V = (v(p0)>0.35?1:0) + 2*(v(p1)>0.35?1:0) + 4*(v(p2)>0.35?1:0) + 8*(v(p3)>0.35?1:0) + 16*(v(p4)>0.35?1:0) + 32*(v(p5)>0.35?1:0)
Bd s0 vss V = tanh((v(ck)-v(ckb))*10)
BG1 vss r1 I = 1f*(v(s0) - v(r1))/(1p + 0.27p*v(code))
Cr1 r1 vss 1f
Bs1 s1 vss V = tanh(v(r1)*20)
BG2 vss r2 I = 1f*(v(s1) - v(r2))/(1p + 0.27p*v(code))
Cr2 r2 vss 1f
Bs2 s2 vss V = tanh(v(r2)*20)
BG3 vss r3 I = 1f*(v(s2) - v(r3))/(1p + 0.27p*v(code))
Cr3 r3 vss 1f
Bs3 s3 vss V = tanh(v(r3)*20)
BG4 vss r4 I = 1f*(v(s3) - v(r4))/(1p + 0.27p*v(code))
Cr4 r4 vss 1f
Bs4 s4 vss V = tanh(v(r4)*20)
BG5 vss r5 I = 1f*(v(s4) - v(r5))/(1p + 0.27p*v(code))
Cr5 r5 vss 1f
Bs5 s5 vss V = tanh(v(r5)*20)
BG6 vss r6 I = 1f*(v(s5) - v(r6))/(1p + 0.27p*v(code))
Cr6 r6 vss 1f
Bs6 s6 vss V = tanh(v(r6)*20)
BG7 vss r7 I = 1f*(v(s6) - v(r7))/(1p + 0.27p*v(code))
Cr7 r7 vss 1f
Bs7 s7 vss V = tanh(v(r7)*20)
BG8 vss r8 I = 1f*(v(s7) - v(r8))/(1p + 0.27p*v(code))
Cr8 r8 vss 1f
Bs8 s8 vss V = tanh(v(r8)*20)
Bu cku vss V = 0.35 + 0.35*v(s8)
Bub cku_b vss V = 0.35 - 0.35*v(s8)
B0 clk0 vss V = v(en) > 0.35 ? v(cku) : 0
B180 clk180 vss V = v(en) > 0.35 ? v(cku_b) : 0
.ends rx_clkbuf
