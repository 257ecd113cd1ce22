offset summers: bias and both summers, their main inputs held at the S2D's outputs
.include header.spice
.include cells.spice

* supply and the 20 uA reference from outside the IP
vdd vdd 0 {vdd}
Vref_meter iref iref_ext 0
Iref iref_ext 0 20u
Vref_hold ref_hold 0 0.35
Rref iref_ext ref_hold 1meg

* enables and the offset codes, LSB first
ven en 0 {vdd}
vsen summer_en 0 {vdd}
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

* Main inputs at the S2D's output voltages behind its load resistors. Each summer has its own
* pair of sources, so that its DAC can be measured at its own null; they carry no DC current.
vs2de_p s2de_p_src 0 {vdd-0.17}
vs2de_n s2de_n_src 0 {vdd-0.17}
vs2do_p s2do_p_src 0 {vdd-0.17}
vs2do_n s2do_n_src 0 {vdd-0.17}
rs2de_p s2de_p_src s2de_p {1k*res_scale}
rs2de_n s2de_n_src s2de_n {1k*res_scale}
rs2do_p s2do_p_src s2do_p {1k*res_scale}
rs2do_n s2do_n_src s2do_n {1k*res_scale}

* The tap codes are 0 in every step this bench runs, so the h1 pairs carry no current and their
* gates sit at a slicer output's level; the RC inputs sit at an RC tap output's common mode.
vslicer slicer_rest 0 {vdd-0.15}
rsle_p slicer_rest sle_p {600*res_scale}
rsle_n slicer_rest sle_n {600*res_scale}
rslo_p slicer_rest slo_p {600*res_scale}
rslo_n slicer_rest slo_n {600*res_scale}
vrc rc_rest 0 {vdd-0.15}
rr1p rc_rest r1p {2k*res_scale}
rr1n rc_rest r1n {2k*res_scale}
rr2p rc_rest r2p {2k*res_scale}
rr2n rc_rest r2n {2k*res_scale}

xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd 0 bias
xsume s2de_p s2de_n slo_p slo_n r1p r1n r2p r2n sume_p sume_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ eo0 eo1 eo2 eo3 eo4 eo5 ib_sume summer_en vdd 0 rx_summer
xsumo s2do_p s2do_n sle_p sle_n r1p r1n r2p r2n sumo_p sumo_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ oo0 oo1 oo2 oo3 oo4 oo5 ib_sumo summer_en vdd 0 rx_summer

* wire; the slicers load the outputs with gates only
Cw_s2de_p s2de_p 0 {wire_cap}
Cw_s2de_n s2de_n 0 {wire_cap}
Cw_s2do_p s2do_p 0 {wire_cap}
Cw_s2do_n s2do_n 0 {wire_cap}
Cw_sume_p sume_p 0 {wire_cap}
Cw_sume_n sume_n 0 {wire_cap}
Cw_sumo_p sumo_p 0 {wire_cap}
Cw_sumo_n sumo_n 0 {wire_cap}

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter
.end
