* rx_c2c, behavioural stand-in
.subckt rx_c2c inp inn out vdd vss
Bo o vss V = 0.35 + 0.35*tanh((v(inp)-v(inn))*30)
Ro o out 1k
Co out vss 3f
.ends rx_c2c
