* rx_term: pad termination and pad load
.subckt rx_term pad out vdd vss
R1 vdd pad {50*res_scale}  $ 50 ohm termination to vdd
C1 pad vss {150f*cap_scale}  $ pad and ESD
* pad to S2D gate wire
R2 pad out {2*res_scale}  $ short wire from the pad to the S2D gate
Cw_out out vss {wire_cap}
.ends rx_term
