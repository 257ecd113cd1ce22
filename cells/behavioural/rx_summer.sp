* rx_summer, behavioural stand-in: main gain 1.2, subtracting h1 and RC taps, 9 ps pole
.subckt rx_summer inp inn hp hn r1p r1n r2p r2n outp outn h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 o0 o1 o2 o3 o4 o5 ib en vdd vss
Rib ib vss 15k
Bh ch vss V = (v(h0)>0.35?1:0) + 2*(v(h1)>0.35?1:0) + 4*(v(h2)>0.35?1:0) + 8*(v(h3)>0.35?1:0) + 16*(v(h4)>0.35?1:0) + 32*(v(h5)>0.35?1:0)
Ba ca vss V = (v(a0)>0.35?1:0) + 2*(v(a1)>0.35?1:0) + 4*(v(a2)>0.35?1:0) + 8*(v(a3)>0.35?1:0) + 16*(v(a4)>0.35?1:0) + 32*(v(a5)>0.35?1:0)
Bb cb vss V = (v(b0)>0.35?1:0) + 2*(v(b1)>0.35?1:0) + 4*(v(b2)>0.35?1:0) + 8*(v(b3)>0.35?1:0) + 16*(v(b4)>0.35?1:0) + 32*(v(b5)>0.35?1:0)
Bo co vss V = (v(o0)>0.35?1:0) + 2*(v(o1)>0.35?1:0) + 4*(v(o2)>0.35?1:0) + 8*(v(o3)>0.35?1:0) + 16*(v(o4)>0.35?1:0) - 32*(v(o5)>0.35?1:0)
Bs s vss V = 1.2*(v(inp)-v(inn)) - 1.25m*v(ch)*tanh((v(hp)-v(hn))/0.1) - 0.01*v(ca)*(v(r1p)-v(r1n)) - 0.01*v(cb)*(v(r2p)-v(r2n)) + 2.5m*v(co)
Rs s sf 1k
Cs sf vss 9f
Bp outp vss V = v(vdd) - 0.12 + v(sf)/2
Bn outn vss V = v(vdd) - 0.12 - v(sf)/2
.ends rx_summer
