offset slicers: bias and the three slicers tracking, their inputs held at the summers' outputs
.include header.spice
.include cells.spice

* supply and the 20 uA reference from outside the IP
vdd vdd 0 {vdd}
Vref_meter iref iref_ext 0
Iref iref_ext 0 20u
Vref_hold ref_hold 0 0.35
Rref iref_ext ref_hold 1meg

* enable, static clocks (every slicer tracking) and the trim and level codes, LSB first
ven en 0 {vdd}
vclk clk 0 0
vclkb clkb 0 {vdd}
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

* Inputs at the summers' output voltages behind the summers' load resistors. The error slicer,
* which shares the even summer in the slice, has its own pair of sources so that each slicer can
* be measured at its own null; they carry no DC current.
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

xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd 0 bias
xsle sume_p sume_n clk clkb sle_p sle_n et0 et1 et2 et3 et4 et5 ib_sle en vdd 0 rx_dslicer
xslx sumx_p sumx_n clk clkb slx_p slx_n xt0 xt1 xt2 xt3 xt4 xt5 xl0 xl1 xl2 xl3 xl4 xl5 xl6 ib_slx en vdd 0 rx_slicer
xslo sumo_p sumo_n clk clkb slo_p slo_n ot0 ot1 ot2 ot3 ot4 ot5 ib_slo en vdd 0 rx_dslicer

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

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter
.end
