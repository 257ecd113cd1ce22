* offset bench test cells: the six cells of the path, two or three transistors each
.subckt bias iref ib0 ib1 en vdd vss
N1 ib0 gate vdd vdd pmos_lvt l=20n nfin=4  $ mirror
N2 ib1 gate vdd vdd pmos_lvt l=20n nfin=4  $ mirror
R1 gate vss 1k
.ends bias
.subckt rx_s2d in vref outp outn ib en vdd vss
N1 outn in src vss nmos_lvt l=20n nfin=8  $ input
N2 outp vref src vss nmos_lvt l=20n nfin=8  $ reference
+ 
.ends rx_s2d
.subckt rx_summer inp inn outp outn ib en vdd vss
N1 outn inp t vss nmos_lvt l=20n nfin=8
N2 outp inn t vss nmos_lvt l=20n nfin=8
N3 t ib vss vss nmos_lvt l=20n
+ nfin=16
.ends rx_summer
.subckt rx_slicer inp inn clk clkb outp outn ib en vdd vss
N1 outn inp a vss nmos_lvt l=20n nfin=4
N2 outp inn a vss nmos_lvt l=20n nfin=4
.ends rx_slicer
.subckt rx_dslicer inp inn clk clkb outp outn ib en vdd vss
N1 outn inp a vss nmos_lvt l=20n nfin=4
N2 outp inn a vss nmos_lvt l=20n nfin=4
.ends rx_dslicer
.subckt cml_latch inp inn clk clkb outp outn ib en vdd vss
N1 outn inp a vss nmos_lvt l=20n nfin=2
N2 outp inn a vss nmos_lvt l=20n nfin=2
Cw_a a vss 1f
.ends cml_latch
