power_up: bias, clock receiver, clock buffer and divider chain started from zero supplies
.include header.spice
.include cells.spice

.param period=166.667p edge=20p ramp=1n first=10p amp=0.04
.param release=3.3n tstop=8n
.param vmid={vdd-0.068*(1+1/res_scale)}
.param vswing={amp*(1+1/res_scale)}
.param rref=100meg
.csparam period={period} release={release} tstop={tstop} vsup={vdd} vhalf={vdd/2}
.csparam vlow={0.1*vdd} vhigh={0.9*vdd} ramp={ramp} edge={edge}

* supply ramp, every enable tied to the rail
vck vddck 0 pwl(0 0 {ramp} {vdd})

* outside reference
* The sink is set 3.5 nA short of 20 uA because the resistor beside it takes that much at the
* pin's 0.35 V or so, and the pin itself then carries 20 uA.
iref irefpin 0 pwl(0 0 {ramp} {20u-0.35/rref})
rrefpin irefpin 0 {rref}
vsense_ref iref irefpin 0

* forwarded clock legs, their common mode rising with the supplies
* The TX die powers up with this one and its clock runs from the start. Each leg is a ramped
* common mode in series with a 20 ps trapezoid, behind 50 ohm, so the pad carries amp peak
* around vdd - 68 mV once the supplies are up.
vcm legcm 0 pwl(0 0 {ramp} {vmid})
vlegp legp legcm pulse({-vswing} {vswing} {first} {edge} {edge} {period/2-edge} {period})
vlegn legn legcm pulse({vswing} {-vswing} {first} {edge} {edge} {period/2-edge} {period})
rlegp legp padp 50
rlegn legn padn 50

* divider reset from the logic, asserted from power-up and released once the clock runs
vrst rsts 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
rrst rsts rst 1k

* bias, its first output feeding the clock receiver
Xbias iref ibck ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 vddck vddck 0 bias
vsense_ib ibck ibrx 0

* other bias outputs into block diodes with their tails
.subckt blockload ib vss
Ndiode ib ib vss vss nmos_lvt l=20n nfin=4
Ntails vss ib vss vss nmos_lvt l=20n nfin=150
.ends blockload
Xl1 ib1 0 blockload
Xl2 ib2 0 blockload
Xl3 ib3 0 blockload
Xl4 ib4 0 blockload
Xl5 ib5 0 blockload
Xl6 ib6 0 blockload
Xl7 ib7 0 blockload
Xl8 ib8 0 blockload
Xl9 ib9 0 blockload
Xl10 ib10 0 blockload
Xl11 ib11 0 blockload
Xl12 ib12 0 blockload
Xl13 ib13 0 blockload
Xl14 ib14 0 blockload
Xl15 ib15 0 blockload

* clock receiver, loaded by the fifteen other clock buffers as in the lane
Xckr padp padn rck rckb vref ibrx vddck vddck 0 rx_ckrcv
Cload_ck rck 0 14f
Cload_ckb rckb 0 14f
Cvref vref 0 {16*3.5f}

* clock buffer at mid code, enabled from power-up
Xbuf rck rckb 0 0 0 0 0 vddck clk0 clk180 cku cku_b vddck vddck 0 rx_clkbuf

* clocked loads lumped: 400 fins of CML clock switches and 4 fF of wire on each phase
Cclk0 clk0 0 25f
Cclk180 clk180 0 25f

* divider chain as in the receive slice
Xdiv1 cku_b cku clk3g clk3g_b rst vddck 0 clkdiv2
Xdiv2 clk3g_b clk3g clk1g5 clk1g5_b rst vddck 0 clkdiv2
Xdiv3 clk1g5 clk1g5_b wclk wclk_b rst vddck 0 clkdiv2

* divider loads: three demux stages at 3 GHz, six at 1.5 GHz, a logic clock input on wclk
Xdm1 0 clk3g clk3g_b dm1a dm1b vddck 0 rx_demux
Xdm2 0 clk3g clk3g_b dm2a dm2b vddck 0 rx_demux
Xdm3 0 clk3g clk3g_b dm3a dm3b vddck 0 rx_demux
Xdm4 0 clk1g5 clk1g5_b dm4a dm4b vddck 0 rx_demux
Xdm5 0 clk1g5 clk1g5_b dm5a dm5b vddck 0 rx_demux
Xdm6 0 clk1g5 clk1g5_b dm6a dm6b vddck 0 rx_demux
Xdm7 0 clk1g5 clk1g5_b dm7a dm7b vddck 0 rx_demux
Xdm8 0 clk1g5 clk1g5_b dm8a dm8b vddck 0 rx_demux
Xdm9 0 clk1g5 clk1g5_b dm9a dm9b vddck 0 rx_demux
Nlw_n wl wclk 0 0 nmos_lvt l=20n nfin=4
Nlw_p wl wclk vddck vddck pmos_lvt l=20n nfin=4
Nlwb_n wlb wclk_b 0 0 nmos_lvt l=20n nfin=4
Nlwb_p wlb wclk_b vddck vddck pmos_lvt l=20n nfin=4
Cw_rck rck 0 {wire_cap}
Cw_rckb rckb 0 {wire_cap}
Cw_clk3g clk3g 0 {wire_cap}
Cw_clk3g_b clk3g_b 0 {wire_cap}
Cw_clk1g5 clk1g5 0 {wire_cap}
Cw_clk1g5_b clk1g5_b 0 {wire_cap}
Cw_wclk wclk 0 {wire_cap}
Cw_wclk_b wclk_b 0 {wire_cap}
Cw_rst rst 0 {wire_cap}

.option method=gear maxord=2 sparse

.control
set noaskquit
tran 1p $&tstop 0 1p uic
set vh = "$&vhalf"
let n = length(time)
let tend = tstop

* bias pin current and its rise
let ib = i(vsense_ib)
let iref = i(vsense_ref)
let tlate = tend - 1n
meas tran ib_final avg ib from=$&tlate to=$&tend
meas tran iref_final avg iref from=$&tlate to=$&tend
let ib90 = 0.9*ib_final
let tbias = -1
meas tran tbias when ib=$&ib90 rise=1
let outside = abs(ib - ib_final) gt 0.1*ib_final
let tsettle = vecmax(outside*time)
let ib_ua = ib_final*1e6
let iref_ua = iref_final*1e6
let tbias_ns = tbias*1e9
let tsettle_ns = tsettle*1e9
echo "powerup_iref_pin_ua = $&iref_ua"
echo "powerup_bias_ua = $&ib_ua"
echo "powerup_bias_90pct_ns = $&tbias_ns"
echo "powerup_bias_within_10pct_ns = $&tsettle_ns"

* clock start on each phase
* A full transition crosses from below 10 % to above 90 % of the final supply or back. The clock
* runs from the first full transition after which no gap between full transitions exceeds three
* quarters of a period, up to the end of the run.
let gap_max = 0.75*period
let starts = vector(4)
let k = 0
foreach sig rck rckb clk0 clk180
  let w = v($sig)
  let st = 0
  if w[0] > vhalf
    let st = 1
  end
  let tlast = 0
  let tstart = tend
  let i = 1
  while i < n
    let x = w[i]
    let full = 0
    if st = 0
      if x > vhigh
        let st = 1
        let full = 1
      end
    else
      if x < vlow
        let st = 0
        let full = 1
      end
    end
    if full = 1
      let tnow = time[i]
      if tnow - tlast > gap_max
        let tstart = tnow
      end
      let tlast = tnow
    end
    let i = i + 1
  end
  if tend - tlast > gap_max
    let tstart = tend
  end
  let starts[k] = tstart
  let k = k + 1
end
let rck_start_ns = starts[0]*1e9
let rckb_start_ns = starts[1]*1e9
let clk0_start_ns = starts[2]*1e9
let clk180_start_ns = starts[3]*1e9
let ckrcv_start = starts[0]
if starts[1] > ckrcv_start
  let ckrcv_start = starts[1]
end
let clock_start = starts[2]
if starts[3] > clock_start
  let clock_start = starts[3]
end
let ckrcv_start_ns = ckrcv_start*1e9
let both = (v(rck) gt vhalf)*(v(rckb) gt vhalf)
let both_high = -1
meas tran both_high integ both from=0 to=$&ckrcv_start
let both_high_ns = both_high*1e9
let clock_start_ns = clock_start*1e9
let release_ns = release*1e9
let release_margin_ns = (release - clock_start)*1e9
echo "powerup_rck_start_ns = $&rck_start_ns"
echo "powerup_rckb_start_ns = $&rckb_start_ns"
echo "powerup_ckrcv_start_ns = $&ckrcv_start_ns"
echo "powerup_ck_ckb_both_high_ns = $&both_high_ns"
echo "powerup_clk0_start_ns = $&clk0_start_ns"
echo "powerup_clk180_start_ns = $&clk180_start_ns"
echo "powerup_clock_start_ns = $&clock_start_ns"
echo "powerup_reset_release_ns = $&release_ns"
echo "powerup_reset_margin_ns = $&release_margin_ns"

* divider chain after the reset release
* Each divider toggles on the rising edge of its own ck pin: cku_b for the first, clk3g_b for
* the second and clk1g5 for the third. An edge is right when a rising crossing of that pin lies
* within the half input period before it and the next output edge follows one input period later.
let rst_low = release + 0.5*edge
let trst = -1
meas tran trst when v(rst)=$vh fall=1 td=$&rst_low
let wrong = 0
let checked = 0
let firsts = vector(3)
foreach stage 0 1 2
  let k = $stage
  let tin = period*2^k
  if k = 0
    let vin = v(cku_b)
    let vout = v(clk3g)
  end
  if k = 1
    let vin = v(clk3g_b)
    let vout = v(clk1g5)
  end
  if k = 2
    let vin = v(clk1g5)
    let vout = v(wclk)
  end
  let j = 1
  while j <= 4
    let tq = -1
    let tq2 = -1
    let tedge = -1
    meas tran tq when vout=$vh cross=$&j td=$&trst
    let after = tq + 1p
    meas tran tq2 when vout=$vh cross=1 td=$&after
    if j = 1
      let firsts[k] = tq
    end
    let back = tq - 0.5*tin
    meas tran tedge when vin=$vh rise=1 td=$&back
    let lag = tq - tedge
    let step = tq2 - tq
    if tq < 0
      let wrong = wrong + 1
    end
    if lag < 0
      let wrong = wrong + 1
    end
    if lag > 0.5*tin
      let wrong = wrong + 1
    end
    if abs(step - tin) > 0.2*tin
      let wrong = wrong + 1
    end
    let checked = checked + 1
    let j = j + 1
  end
end
let div1_first_ns = (firsts[0] - trst)*1e9
let div2_first_ns = (firsts[1] - trst)*1e9
let wclk_first_ns = (firsts[2] - trst)*1e9
let wclk_runs_ns = firsts[2]*1e9
let trst_ns = trst*1e9
echo "powerup_reset_low_ns = $&trst_ns"
echo "powerup_clk3g_first_after_release_ns = $&div1_first_ns"
echo "powerup_clk1g5_first_after_release_ns = $&div2_first_ns"
echo "powerup_wclk_first_after_release_ns = $&wclk_first_ns"
echo "powerup_dividers_run_ns = $&wclk_runs_ns"
echo "powerup_divider_edges_checked = $&checked"
echo "powerup_divider_wrong_edges = $&wrong"
echo run_done
.endc
.end
