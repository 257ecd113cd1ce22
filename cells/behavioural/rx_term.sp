* rx_term, behavioural stand-in (passives only)
.subckt rx_term pad out vdd vss
Rt vdd pad {50*res_scale}
Cp pad vss {150f*cap_scale}
Rw pad out 1
.ends rx_term
