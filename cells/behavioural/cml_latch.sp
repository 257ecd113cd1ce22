* cml_latch, behavioural stand-in: transparent while clk is high, holds while clk is low
.subckt cml_latch inp inn clk clkb outp outn ib en vdd vss
Rib ib vss 15k
BGs vss s I = v(clk) > 0.35 ? 1m*(0.15*tanh((v(inp)-v(inn))*20) - v(s)) : 1m*(0.15*tanh(v(s)*40) - v(s))
Cs s vss 4f
Bp outp vss V = v(vdd) - 0.15 + v(s)
Bn outn vss V = v(vdd) - 0.15 - v(s)
.ends cml_latch
