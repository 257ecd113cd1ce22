* clkdiv2 chain bench: 6 GHz to 750 MHz with the transmit slice's clock loads
.include header.spice
.include cells.spice
.param period=166.67p ramp=18.75p first=100p cycles=38
.param release={first+3.5*period}
.csparam period={period} first={first} cycles={cycles} vhalf={vdd/2}

* supplies, one per divider
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd vdd 0 {vdd}

* 6 GHz clock legs, 15 ps 10-90 edges behind 50 ohm, stopping low after the last cycle
Vck cks 0 pulse(0 {vdd} {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles})
Vckb ckbs 0 pulse({vdd} 0 {first-ramp/2} {ramp} {ramp} {period/2-ramp} {period} {cycles})
Rck cks ck 50
Rckb ckbs ckb 50

* reset, released at a falling edge of ck
Vrst rsts 0 pwl(0 {vdd} {release-ramp/2} {vdd} {release+ramp/2} 0)
Rrst rsts rst 200

* dividers as in tx_slice
Xdiv1 ck ckb c3 c3b rst vdd1 0 clkdiv2
Xdiv2 c3 c3b c15 c15b rst vdd2 0 clkdiv2
Xdiv3 c15 c15b wclk wclkb rst vdd3 0 clkdiv2

* loads: the 6 GHz mux, two 3 GHz and four 1.5 GHz muxes, a logic clock input on wclk
Xm6 vdd 0 ck ckb hp hn vdd 0 tx_mux2hr
Xm3a vdd 0 c3 c3b y0 vdd 0 tx_mux2
Xm3b 0 vdd c3 c3b y1 vdd 0 tx_mux2
Xm15a vdd 0 c15 c15b x0 vdd 0 tx_mux2
Xm15b 0 vdd c15 c15b x1 vdd 0 tx_mux2
Xm15c vdd 0 c15 c15b x2 vdd 0 tx_mux2
Xm15d 0 vdd c15 c15b x3 vdd 0 tx_mux2
Nl1 wl wclk 0 0 nmos_lvt l=20n nfin=4
Nl2 wl wclk vdd vdd pmos_lvt l=20n nfin=4
Nl3 wlb wclkb 0 0 nmos_lvt l=20n nfin=4
Nl4 wlb wclkb vdd vdd pmos_lvt l=20n nfin=4
Cw1 c3 0 {wire_cap}
Cw2 c3b 0 {wire_cap}
Cw3 c15 0 {wire_cap}
Cw4 c15b 0 {wire_cap}
Cw5 wclk 0 {wire_cap}
Cw6 wclkb 0 {wire_cap}

.control
tran 1p 7.3n

* first toggles after reset, all on ck rising edge 4
let r4 = first + 4*period
meas tran c3_first when v(c3)=$&vhalf rise=1
meas tran c15_first when v(c15)=$&vhalf rise=1
meas tran wclk_first when v(wclk)=$&vhalf rise=1
let div1_first = (c3_first - r4)*1e12
let chain_first_c15 = (c15_first - r4)*1e12
let chain_first_wclk = (wclk_first - r4)*1e12

* steady state: ck rising edge 20 toggles all three dividers upward, 21 and 22 only some
let r20 = first + 20*period
let r21 = r20 + period
let r22 = r21 + period
let r24 = r22 + 2*period
let r28 = r24 + 4*period
let early = 2p
let a20 = r20 - early
let a21 = r21 - early
let a22 = r22 - early
let a24 = r24 - early
let a28 = r28 - early
meas tran c3r when v(c3)=$&vhalf rise=1 td=$&a20
meas tran c3bf when v(c3b)=$&vhalf fall=1 td=$&a20
meas tran c3f when v(c3)=$&vhalf fall=1 td=$&a21
meas tran c3r22 when v(c3)=$&vhalf rise=1 td=$&a22
meas tran c15r when v(c15)=$&vhalf rise=1 td=$&a20
meas tran c15f when v(c15)=$&vhalf fall=1 td=$&a22
meas tran wr when v(wclk)=$&vhalf rise=1 td=$&a20
meas tran wf when v(wclk)=$&vhalf fall=1 td=$&a24
meas tran c15r24 when v(c15)=$&vhalf rise=1 td=$&a24
meas tran wr28 when v(wclk)=$&vhalf rise=1 td=$&a28
let div1_rise = (c3r - r20)*1e12
let div1_fall = (c3f - r21)*1e12
let div1_skew = (c3bf - c3r)*1e12
let div2_rise = (c15r - c3r)*1e12
let div2_fall = (c15f - c3r22)*1e12
let div3_rise = (wr - c15r)*1e12
let div3_fall = (wf - c15r24)*1e12
let wclk_period = (wr28 - wr) / period
meas tran c3hi trig v(c3) val=$&vhalf rise=1 td=$&a20 targ v(c3) val=$&vhalf fall=1 td=$&a21
let c3_high_error = (c3hi - period)*1e12

* supply current over three word-clock periods
let t0 = r20 - period/2
let t1 = t0 + 24*period
meas tran i1 avg i(vdd1) from=$&t0 to=$&t1
meas tran i2 avg i(vdd2) from=$&t0 to=$&t1
meas tran i3 avg i(vdd3) from=$&t0 to=$&t1
let idiv1_ua = -i1*1e6
let idiv2_ua = -i2*1e6
let idiv3_ua = -i3*1e6

* state held after the clock stops low
let tstop = first + cycles*period
let thold = tstop + 0.8n
meas tran c3_stop find v(c3) at=$&tstop
meas tran c3_hold find v(c3) at=$&thold
meas tran c15_stop find v(c15) at=$&tstop
meas tran c15_hold find v(c15) at=$&thold
meas tran w_stop find v(wclk) at=$&tstop
meas tran w_hold find v(wclk) at=$&thold
let hold_error = abs(c3_stop - c3_hold) + abs(c15_stop - c15_hold) + abs(w_stop - w_hold)

echo "div1_first_ps = $&div1_first"
echo "c15_first_ps = $&chain_first_c15"
echo "wclk_first_ps = $&chain_first_wclk"
echo "div1_rise_ps = $&div1_rise"
echo "div1_fall_ps = $&div1_fall"
echo "div1_qqb_skew_ps = $&div1_skew"
echo "div2_rise_ps = $&div2_rise"
echo "div2_fall_ps = $&div2_fall"
echo "div3_rise_ps = $&div3_rise"
echo "div3_fall_ps = $&div3_fall"
echo "c3_high_error_ps = $&c3_high_error"
echo "wclk_period_in_ck = $&wclk_period"
echo "idiv1_ua = $&idiv1_ua"
echo "idiv2_ua = $&idiv2_ua"
echo "idiv3_ua = $&idiv3_ua"
echo "hold_error_v = $&hold_error"
echo run_done
.endc
.end
