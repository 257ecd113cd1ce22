offset clocked: the three slicers with their slave latches and h1 loads, clocked at 6 GHz
.include header.spice
.include cells.spice

* supply
vdd vdd 0 {vdd}

* enable and the trim and level codes, LSB first
ven en 0 {vdd}
vet0 et0 0 0
vet1 et1 0 0
vet2 et2 0 0
vet3 et3 0 0
vet4 et4 0 0
vet5 et5 0 0
vxt0 xt0 0 0
vxt1 xt1 0 0
vxt2 xt2 0 0
vxt3 xt3 0 0
vxt4 xt4 0 0
vxt5 xt5 0 0
vot0 ot0 0 0
vot1 ot1 0 0
vot2 ot2 0 0
vot3 ot3 0 0
vot4 ot4 0 0
vot5 ot5 0 0
vxl0 xl0 0 0
vxl1 xl1 0 0
vxl2 xl2 0 0
vxl3 xl3 0 0
vxl4 xl4 0 0
vxl5 xl5 0 0
vxl6 xl6 0 0

* 6 GHz from a source with 15 ps edges through two CMOS inverters a leg. Every slicer and latch
* takes the same leg, so the three slicers decide on the same edges.
.param period=166.67p
vck ck_src 0 pulse(0 {vdd} 20p 15p 15p {period/2-15p} {period})
vckb ckb_src 0 pulse({vdd} 0 20p 15p 15p {period/2-15p} {period})
xdrv ck_src clk vdd 0 clock_driver
xdrvb ckb_src clkb vdd 0 clock_driver

.subckt clock_driver in out vdd vss
N1p mid in vdd vdd pmos_lvt l=20n nfin=12
N1n mid in vss vss nmos_lvt l=20n nfin=8
N2p out mid vdd vdd pmos_lvt l=20n nfin=72
N2n out mid vss vss nmos_lvt l=20n nfin=48
Cw_mid mid vss {wire_cap}
.ends clock_driver

* Each slicer gets its own input pair behind a summer's load resistors, so that the three
* thresholds can be searched at once. The error slicer shares the even summer in the slice.
vsume_p sume_p_src 0 {vdd-0.17}
vsume_n sume_n_src 0 {vdd-0.17}
vsumx_p sumx_p_src 0 {vdd-0.17}
vsumx_n sumx_n_src 0 {vdd-0.17}
vsumo_p sumo_p_src 0 {vdd-0.17}
vsumo_n sumo_n_src 0 {vdd-0.17}
rsume_p sume_p_src sume_p {625*res_scale}
rsume_n sume_n_src sume_n {625*res_scale}
rsumx_p sumx_p_src sumx_p {625*res_scale}
rsumx_n sumx_n_src sumx_n {625*res_scale}
rsumo_p sumo_p_src sumo_p {625*res_scale}
rsumo_n sumo_n_src sumo_n {625*res_scale}

* The slicers' and latches' bias currents are the seed's own bias cell's outputs, measured at DC,
* so that the bias cell is not solved again at every time point of the run.
iib_sle vdd ib_sle 20u
iib_slx vdd ib_slx 20u
iib_slo vdd ib_slo 20u
iib_lae vdd ib_lae 20u
iib_lax vdd ib_lax 20u
iib_lao vdd ib_lao 20u
xsle sume_p sume_n clk clkb sle_p sle_n et0 et1 et2 et3 et4 et5 ib_sle en vdd 0 rx_dslicer
xslx sumx_p sumx_n clk clkb slx_p slx_n xt0 xt1 xt2 xt3 xt4 xt5 xl0 xl1 xl2 xl3 xl4 xl5 xl6 ib_slx en vdd 0 rx_slicer
xslo sumo_p sumo_n clk clkb slo_p slo_n ot0 ot1 ot2 ot3 ot4 ot5 ib_slo en vdd 0 rx_dslicer

* next stages: slave latches, and the opposite summer's h1 pair with its tail off
xlae sle_p sle_n clk clkb lae_p lae_n ib_lae en vdd 0 cml_latch
xlax slx_p slx_n clk clkb lax_p lax_n ib_lax en vdd 0 cml_latch
xlao slo_p slo_n clk clkb lao_p lao_n ib_lao en vdd 0 cml_latch

* The h1 pairs' drains sit at a summer output's level, and their shared tail floats on its
* off DAC switches, as it does with the h1 code at 0.
vh1 h1_rest 0 {vdd-0.17}
*@ xsumo.Nh1p h1_rest sle_p h1_tail_o 0
*@ xsumo.Nh1n h1_rest sle_n h1_tail_o 0
*@ xsume.Nh1p h1_rest slo_p h1_tail_e 0
*@ xsume.Nh1n h1_rest slo_n h1_tail_e 0
rh1_tail_o h1_tail_o 0 1meg
rh1_tail_e h1_tail_e 0 1meg

* wire
Cw_sume_p sume_p 0 {wire_cap}
Cw_sume_n sume_n 0 {wire_cap}
Cw_sumx_p sumx_p 0 {wire_cap}
Cw_sumx_n sumx_n 0 {wire_cap}
Cw_sumo_p sumo_p 0 {wire_cap}
Cw_sumo_n sumo_n 0 {wire_cap}
Cw_sle_p sle_p 0 {wire_cap}
Cw_sle_n sle_n 0 {wire_cap}
Cw_slx_p slx_p 0 {wire_cap}
Cw_slx_n slx_n 0 {wire_cap}
Cw_slo_p slo_p 0 {wire_cap}
Cw_slo_n slo_n 0 {wire_cap}
Cw_lae_p lae_p 0 {wire_cap}
Cw_lae_n lae_n 0 {wire_cap}
Cw_lax_p lax_p 0 {wire_cap}
Cw_lax_n lax_n 0 {wire_cap}
Cw_lao_p lao_p 0 {wire_cap}
Cw_lao_n lao_n 0 {wire_cap}
Cw_clk clk 0 {wire_cap}
Cw_clkb clkb 0 {wire_cap}

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter method=gear
.end
