* rx_slice: one receive bit of VETRA (term, S2D, two summers, three slicers, slave latches, RC taps, clock buffer, dividers, 1:4 demux)
.subckt rx_slice pad ck ckb vref iref en summer_en s2d_en cal clken rst e0 e1 e2 e3 x0 x1 x2 x3 o0 o1 o2 o3 clk3g clk1g5 wclk st0 st1 st2 st3 st4 st5 eh0 eh1 eh2 eh3 eh4 eh5 ea0 ea1 ea2 ea3 ea4 ea5 eb0 eb1 eb2 eb3 eb4 eb5 eo0 eo1 eo2 eo3 eo4 eo5 oh0 oh1 oh2 oh3 oh4 oh5 oa0 oa1 oa2 oa3 oa4 oa5 ob0 ob1 ob2 ob3 ob4 ob5 oo0 oo1 oo2 oo3 oo4 oo5 et0 et1 et2 et3 et4 et5 xt0 xt1 xt2 xt3 xt4 xt5 ot0 ot1 ot2 ot3 ot4 ot5 xl0 xl1 xl2 xl3 xl4 xl5 xl6 fc0 fc1 fc2 fc3 sc0 sc1 sc2 sc3 ph0 ph1 ph2 ph3 ph4 ph5 vdd vss

* bias and front end
xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd vss bias
xterm pad in vdd vss rx_term
xs2d in vref s2d_p s2d_n st0 st1 st2 st3 st4 st5 cal ib_s2d s2d_en vdd vss rx_s2d

* summers: main pair, h1 from the opposite slicer, both RC taps
* The summers and the S2D have enables of their own for the offset calibration steps.
xsume s2d_p s2d_n slo_p slo_n rcf_p rcf_n rcs_p rcs_n sume_p sume_n eh0 eh1 eh2 eh3 eh4 eh5 ea0 ea1 ea2 ea3 ea4 ea5 eb0 eb1 eb2 eb3 eb4 eb5 eo0 eo1 eo2 eo3 eo4 eo5 ib_sume summer_en vdd vss rx_summer
xsumo s2d_p s2d_n sle_p sle_n rcf_p rcf_n rcs_p rcs_n sumo_p sumo_n oh0 oh1 oh2 oh3 oh4 oh5 oa0 oa1 oa2 oa3 oa4 oa5 ob0 ob1 ob2 ob3 ob4 ob5 oo0 oo1 oo2 oo3 oo4 oo5 ib_sumo summer_en vdd vss rx_summer

* slicers: even, error (signed level), odd
xsle sume_p sume_n clk0 clk180 sle_p sle_n et0 et1 et2 et3 et4 et5 ib_sle en vdd vss rx_dslicer
xslx sume_p sume_n clk0 clk180 slx_p slx_n xt0 xt1 xt2 xt3 xt4 xt5 xl0 xl1 xl2 xl3 xl4 xl5 xl6 ib_slx en vdd vss rx_slicer
xslo sumo_p sumo_n clk180 clk0 slo_p slo_n ot0 ot1 ot2 ot3 ot4 ot5 ib_slo en vdd vss rx_dslicer

* slave latches
xlae sle_p sle_n clk0 clk180 lae_p lae_n ib_lae en vdd vss cml_latch
xlax slx_p slx_n clk0 clk180 lax_p lax_n ib_lax en vdd vss cml_latch
xlao slo_p slo_n clk180 clk0 lao_p lao_n ib_lao en vdd vss cml_latch

* RC taps, fast and slow poles
xrcf lae_p lae_n lao_p lao_n clk0 clk180 rcf_p rcf_n fc0 fc1 fc2 fc3 ib_rcf en vdd vss rx_rctap slow=0
xrcs lae_p lae_n lao_p lao_n clk0 clk180 rcs_p rcs_n sc0 sc1 sc2 sc3 ib_rcs en vdd vss rx_rctap slow=1

* clock buffer and divider chain (ungated)
xckb ck ckb ph0 ph1 ph2 ph3 ph4 ph5 clk0 clk180 cku cku_b clken vdd vss rx_clkbuf
xdiv1 cku_b cku clk3g clk3g_b rst vdd vss clkdiv2
xdiv2 clk3g_b clk3g clk1g5 clk1g5_b rst vdd vss clkdiv2
xdiv3 clk1g5 clk1g5_b wclk wclk_b rst vdd vss clkdiv2

* CML to CMOS and 1:4 demux per path
xc2ce lae_p lae_n de vdd vss rx_c2c
xdme1 de clk3g clk3g_b dea deb vdd vss rx_demux
xdme2 dea clk1g5 clk1g5_b e0 e2 vdd vss rx_demux
xdme3 deb clk1g5 clk1g5_b e1 e3 vdd vss rx_demux
xc2cx lax_p lax_n dx vdd vss rx_c2c
xdmx1 dx clk3g clk3g_b dxa dxb vdd vss rx_demux
xdmx2 dxa clk1g5 clk1g5_b x0 x2 vdd vss rx_demux
xdmx3 dxb clk1g5 clk1g5_b x1 x3 vdd vss rx_demux
xc2co lao_p lao_n do vdd vss rx_c2c
xdmo1 do clk3g clk3g_b doa dob vdd vss rx_demux
xdmo2 doa clk1g5 clk1g5_b o0 o2 vdd vss rx_demux
xdmo3 dob clk1g5 clk1g5_b o1 o3 vdd vss rx_demux

* local wire loads
Cw_in in vss {wire_cap}
Cw_s2d_p s2d_p vss {wire_cap}
Cw_s2d_n s2d_n vss {wire_cap}
Cw_sume_p sume_p vss {wire_cap}
Cw_sume_n sume_n vss {wire_cap}
Cw_sumo_p sumo_p vss {wire_cap}
Cw_sumo_n sumo_n vss {wire_cap}
Cw_sle_p sle_p vss {wire_cap}
Cw_sle_n sle_n vss {wire_cap}
Cw_slx_p slx_p vss {wire_cap}
Cw_slx_n slx_n vss {wire_cap}
Cw_slo_p slo_p vss {wire_cap}
Cw_slo_n slo_n vss {wire_cap}
Cw_lae_p lae_p vss {wire_cap}
Cw_lae_n lae_n vss {wire_cap}
Cw_lax_p lax_p vss {wire_cap}
Cw_lax_n lax_n vss {wire_cap}
Cw_lao_p lao_p vss {wire_cap}
Cw_lao_n lao_n vss {wire_cap}
Cw_rcf_p rcf_p vss {wire_cap}
Cw_rcf_n rcf_n vss {wire_cap}
Cw_rcs_p rcs_p vss {wire_cap}
Cw_rcs_n rcs_n vss {wire_cap}
Cw_clk0 clk0 vss {wire_cap}
Cw_clk180 clk180 vss {wire_cap}
Cw_cku cku vss {wire_cap}
Cw_cku_b cku_b vss {wire_cap}
Cw_clk3g clk3g vss {wire_cap}
Cw_clk3g_b clk3g_b vss {wire_cap}
Cw_clk1g5 clk1g5 vss {wire_cap}
Cw_clk1g5_b clk1g5_b vss {wire_cap}
Cw_wclk wclk vss {wire_cap}
Cw_wclk_b wclk_b vss {wire_cap}
Cw_de de vss {wire_cap}
Cw_dx dx vss {wire_cap}
Cw_do do vss {wire_cap}
Cw_dea dea vss {wire_cap}
Cw_deb deb vss {wire_cap}
Cw_dxa dxa vss {wire_cap}
Cw_dxb dxb vss {wire_cap}
Cw_doa doa vss {wire_cap}
Cw_dob dob vss {wire_cap}
.ends rx_slice
