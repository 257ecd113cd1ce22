offset path: bias, S2D, both summers and the three slicers joined, for the pad ramps
.include header.spice
.include cells.spice

* supply and the 20 uA reference from outside the IP
vdd vdd 0 {vdd}
Vref_meter iref iref_ext 0
Iref iref_ext 0 20u
Vref_hold ref_hold 0 0.35
Rref iref_ext ref_hold 1meg

* enables, and static clocks that hold every slicer tracking
ven en 0 {vdd}
vden s2d_en 0 {vdd}
vsen summer_en 0 {vdd}
vcal cal 0 0
vclk clk 0 0
vclkb clkb 0 {vdd}

* codes, LSB first
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 0
vst4 st4 0 0
vst5 st5 0 0
veo0 eo0 0 0
veo1 eo1 0 0
veo2 eo2 0 0
veo3 eo3 0 0
veo4 eo4 0 0
veo5 eo5 0 0
voo0 oo0 0 0
voo1 oo1 0 0
voo2 oo2 0 0
voo3 oo3 0 0
voo4 oo4 0 0
voo5 oo5 0 0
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

* The pad is the transmitter's 50 ohm against the 50 ohm termination: at DC the S2D sees their
* Thevenin equivalent, 25 ohm from the pad voltage, which the bench sets. vref is the clock
* legs' average through 10 kohm each into 2 pF, and the RC taps' outputs sit at rest.
vpad pad_src 0 {vdd}
rpad pad_src in 25
vvref vref_src 0 {vdd-0.068}
rvref vref_src vref 5k
cvref vref 0 2p
vrc rc_rest 0 {vdd-0.15}
rr1p rc_rest r1p {2k*res_scale}
rr1n rc_rest r1n {2k*res_scale}
rr2p rc_rest r2p {2k*res_scale}
rr2n rc_rest r2n {2k*res_scale}

xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd 0 bias
xs2d in vref s2d_p s2d_n st0 st1 st2 st3 st4 st5 cal ib_s2d s2d_en vdd 0 rx_s2d
xsume s2d_p s2d_n slo_p slo_n r1p r1n r2p r2n sume_p sume_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eo0 eo1 eo2 eo3 eo4 eo5 ib_sume summer_en vdd 0 rx_summer
xsumo s2d_p s2d_n sle_p sle_n r1p r1n r2p r2n sumo_p sumo_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ oo0 oo1 oo2 oo3 oo4 oo5 ib_sumo summer_en vdd 0 rx_summer
xsle sume_p sume_n clk clkb sle_p sle_n et0 et1 et2 et3 et4 et5 ib_sle en vdd 0 rx_dslicer
xslx sume_p sume_n clk clkb slx_p slx_n xt0 xt1 xt2 xt3 xt4 xt5 xl0 xl1 xl2 xl3 xl4 xl5 xl6 ib_slx en vdd 0 rx_slicer
xslo sumo_p sumo_n clk clkb slo_p slo_n ot0 ot1 ot2 ot3 ot4 ot5 ib_slo en vdd 0 rx_dslicer

* wire
Cw_in in 0 {wire_cap}
Cw_s2d_p s2d_p 0 {wire_cap}
Cw_s2d_n s2d_n 0 {wire_cap}
Cw_sume_p sume_p 0 {wire_cap}
Cw_sume_n sume_n 0 {wire_cap}
Cw_sumo_p sumo_p 0 {wire_cap}
Cw_sumo_n sumo_n 0 {wire_cap}
Cw_sle_p sle_p 0 {wire_cap}
Cw_sle_n sle_n 0 {wire_cap}
Cw_slx_p slx_p 0 {wire_cap}
Cw_slx_n slx_n 0 {wire_cap}
Cw_slo_p slo_p 0 {wire_cap}
Cw_slo_n slo_n 0 {wire_cap}
Cw_vref vref 0 {wire_cap}

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter
.end
