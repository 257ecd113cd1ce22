* tx_slice: 8:1 serialiser and pad driver of one transmit bit
.subckt tx_slice d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst sclk wclk pad padn ib en vdd vss

* dividers, each clocked by the clock its muxes select on
xdiv1 ck ckb c3 c3b rst vdd vss clkdiv2
xdiv2 c3 c3b sclk sclkb rst vdd vss clkdiv2
xdiv3 sclk sclkb wclk wclkb rst vdd vss clkdiv2

* 1.5 GHz stage
xm15a d0 d4 sclk sclkb x0 vdd vss tx_mux2
xm15b d2 d6 sclk sclkb x1 vdd vss tx_mux2
xm15c d1 d5 sclk sclkb x2 vdd vss tx_mux2
xm15d d3 d7 sclk sclkb x3 vdd vss tx_mux2

* 3 GHz stage
xm3a x0 x1 c3 c3b y0 vdd vss tx_mux2
xm3b x2 x3 c3 c3b y1 vdd vss tx_mux2

* 6 GHz stage and driver
xm6 y0 y1 ck ckb hp hn vdd vss tx_mux2hr
xdrv hp hn pad padn ib en vdd vss tx_driver

* wire load
Cw_c3 c3 vss {wire_cap}
Cw_c3b c3b vss {wire_cap}
Cw_sclk sclk vss {wire_cap}
Cw_sclkb sclkb vss {wire_cap}
Cw_wclk wclk vss {wire_cap}
Cw_wclkb wclkb vss {wire_cap}
Cw_x0 x0 vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_x2 x2 vss {wire_cap}
Cw_x3 x3 vss {wire_cap}
Cw_y0 y0 vss {wire_cap}
Cw_y1 y1 vss {wire_cap}
Cw_hp hp vss {wire_cap}
Cw_hn hn vss {wire_cap}
.ends tx_slice
