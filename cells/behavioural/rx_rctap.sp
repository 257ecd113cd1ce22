* rx_rctap, behavioural stand-in: each decision drives R || C(code) for one UI
.subckt rx_rctap ep enn op onn clk clkb outp outn c0 c1 c2 c3 ib en vdd vss params: slow=0
Rib ib vss 15k
Bc code vss V = (v(c0)>0.35?1:0) + 2*(v(c1)>0.35?1:0) + 4*(v(c2)>0.35?1:0) + 8*(v(c3)>0.35?1:0)
Bdrive drive vss V = 0.1*(tanh((v(ep)-v(enn))/0.1)*(v(clkb)>0.35?1:0) + tanh((v(op)-v(onn))/0.1)*(v(clk)>0.35?1:0))
BGx vss x I = 1f*(v(drive) - v(x))/({slow ? 250p : 60p} + {slow ? 116p : 16p}*v(code))
Cx x vss 1f
Bp outp vss V = v(vdd) - 0.15 + v(x)/2
Bn outn vss V = v(vdd) - 0.15 - v(x)/2
.ends rx_rctap
