clkbuf_skew: clk0/clk180 skew, duty and edges against input leg skew, the clock gate, current and input load
.include header.spice
.include cells.spice

.param period=166.667p ramp=18.75p first=20p code=32 skew=0 gated=0
.param gap={2.5*period+period/16}
.param t1={first+4*period} t2={t1+gap} t3={t2+gap} t4={t3+gap} t5={t4+gap} t6={t5+gap} t7={t6+gap}
.csparam period={period} first={first} vhalf={vdd/2} vlow={0.1*vdd} vhigh={0.9*vdd}
.csparam v20={0.2*vdd} v80={0.8*vdd} vsup={vdd} tgate={t7+4*period} t7={t7}

* supplies: the buffer on its own rail for its current
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}

* The -40 C models need a shunt on every node to find the operating point of the whole deck.
.option rshunt=1e11

* forwarded clock legs as rx_ckrcv delivers them: 15 ps edges (10-90), ckb late by skew,
* loaded by the other fifteen buffer inputs and their wire
vck cks 0 pulse(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
vckb ckbs 0 pulse({vdd} 0 {first+skew} {ramp} {ramp} {period/2-ramp} {period})
rck cks ck 100
rckb ckbs ckb 100
cck ck 0 12f
cckb ckb 0 12f
vsense ck ckpin 0

* phase code from the register block
vp0 p0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vp1 p1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vp2 p2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vp3 p3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vp4 p4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vp5 p5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rp0 p0s p0 1k
rp1 p1s p1 1k
rp2 p2s p2 1k
rp3 p3s p3 1k
rp4 p4s p4 1k
rp5 p5s p5 1k

* clock enable from the logic: held high, or with gated=1 dropped and raised three times and
* dropped once more, each edge at a different phase of the clock (gap is 2.5 periods plus a sixteenth)
ven ens 0 pwl(0 {vdd} {t1} {vdd} {t1+15p} {vdd*(1-gated)} {t2} {vdd*(1-gated)} {t2+15p} {vdd}
+ {t3} {vdd} {t3+15p} {vdd*(1-gated)} {t4} {vdd*(1-gated)} {t4+15p} {vdd}
+ {t5} {vdd} {t5+15p} {vdd*(1-gated)} {t6} {vdd*(1-gated)} {t6+15p} {vdd}
+ {t7} {vdd} {t7+15p} {vdd*(1-gated)})
ren ens en 1k

Xbuf ckpin ckb p0 p1 p2 p3 p4 p5 clk0 clk180 cku cku_b en vddck 0 rx_clkbuf

* clock wire, 4 fF a phase
cw0 clk0 0 4f
cw180 clk180 0 4f

* bias currents for the clocked loads, each from a mirror output with 1 Mohm
.subckt ibias ib vdd
iib vdd ib 20u
rib vdd ib 1meg
.ends ibias
Xbsle ible vdd ibias
Xbslx iblx vdd ibias
Xbslo iblo vdd ibias
Xblae ibae vdd ibias
Xblax ibax vdd ibias
Xblao ibao vdd ibias
Xbrcf ibrf vdd ibias
Xbrcs ibrs vdd ibias

* summer outputs at their common mode, 20 mV apart, through the summer load
vsp sums 0 {vdd-0.11}
vsn sumns 0 {vdd-0.13}
rsp sums sum_p 600
rsn sumns sum_n 600

* clocked loads as the receive slice connects them
Xsle sum_p sum_n clk0 clk180 sle_p sle_n 0 0 0 0 0 0 ible vdd vdd 0 rx_dslicer
Xslx sum_p sum_n clk0 clk180 slx_p slx_n 0 0 0 0 0 0 0 0 0 0 0 0 0 iblx vdd vdd 0 rx_slicer
Xslo sum_n sum_p clk180 clk0 slo_p slo_n 0 0 0 0 0 0 iblo vdd vdd 0 rx_dslicer
Xlae sle_p sle_n clk0 clk180 lae_p lae_n ibae vdd vdd 0 cml_latch
Xlax slx_p slx_n clk0 clk180 lax_p lax_n ibax vdd vdd 0 cml_latch
Xlao slo_p slo_n clk180 clk0 lao_p lao_n ibao vdd vdd 0 cml_latch
Xrcf lae_p lae_n lao_p lao_n clk0 clk180 rcf_p rcf_n 0 0 0 0 ibrf vdd vdd 0 rx_rctap slow=0
Xrcs lae_p lae_n lao_p lao_n clk0 clk180 rcs_p rcs_n 0 0 0 0 ibrs vdd vdd 0 rx_rctap slow=1

* divider on the ungated pair as the slice connects it, loaded by the next divider's clock input
Xdiv cku_b cku c3 c3b 0 vdd 0 clkdiv2
Nl3p c3l c3 vdd vdd pmos_lvt l=20n nfin=4
Nl3n c3l c3 0 0 nmos_lvt l=20n nfin=4
Nl3bp c3bl c3b vdd vdd pmos_lvt l=20n nfin=4
Nl3bn c3bl c3b 0 0 nmos_lvt l=20n nfin=4

.control
set noaskquit
set vh = "$&vhalf"
set v20 = "$&v20"
set v80 = "$&v80"
let per = period
let worst_phase = 0
let worst_cross = 0
let worst_duty = 0
let runs = 0

* skew and duty at leg skews of 0, +6 and -6 ps, measured from the fifth period on
foreach sk 0 6p -6p
  alterparam skew = $sk
  reset
  tran 1p 1.3n
  let tstart = first + 4.5*per
  set tstart = "$&tstart"
  meas tran a when v(clk0)=$vh rise=1 td=$tstart
  let a_early = a - 40p
  set a_early = "$&a_early"
  meas tran b when v(clk0)=$vh fall=1 td=$a_early
  let b_early = b - 40p
  set b_early = "$&b_early"
  meas tran c when v(clk0)=$vh rise=2 td=$a_early
  meas tran af when v(clk180)=$vh fall=1 td=$a_early
  meas tran br when v(clk180)=$vh rise=1 td=$b_early
  let phase = (br - a - per/2)*1e12
  let cross_r = (af - a)*1e12
  let cross_f = (br - b)*1e12
  let duty0 = (b - a)/(c - a)*100
  let duty180 = (c - br)/(c - a)*100
  if abs(phase) > worst_phase
    let worst_phase = abs(phase)
  end
  if abs(cross_r) > worst_cross
    let worst_cross = abs(cross_r)
  end
  if abs(cross_f) > worst_cross
    let worst_cross = abs(cross_f)
  end
  if abs(duty0 - 50) > worst_duty
    let worst_duty = abs(duty0 - 50)
  end
  if abs(duty180 - 50) > worst_duty
    let worst_duty = abs(duty180 - 50)
  end
  let runs = runs + 1
  let skps = $sk*1e12
  echo "skew $&skps ps: phase $&phase ps, crossings $&cross_r and $&cross_f ps, duty $&duty0 and $&duty180 %"
end
echo "clkbuf_phase_skew_ps = $&worst_phase"
echo "clkbuf_cross_skew_ps = $&worst_cross"
echo "clkbuf_duty_error_pct = $&worst_duty"
echo "clkbuf_skew_runs = $&runs"

* edges, current and input charge from the last run (leg skew -6 ps), code 32
meas tran e20 when v(clk0)=$v20 rise=1 td=$a_early
meas tran e80 when v(clk0)=$v80 rise=1 td=$a_early
let rise_ps = (e80 - e20)*1e12
echo "clkbuf_clk0_rise_ps = $&rise_ps"
let a_late = a + 10p
set a_late = "$&a_late"
meas tran f80 when v(clk0)=$v80 fall=1 td=$a_late
meas tran f20 when v(clk0)=$v20 fall=1 td=$a_late
let fall_ps = (f20 - f80)*1e12
echo "clkbuf_clk0_fall_ps = $&fall_ps"
let tend = a + 2*per
meas tran iav avg i(vddck) from=$&a to=$&tend
let current_ma = -iav*1e3
echo "clkbuf_current_ma = $&current_ma"
meas tran ckr when v(ck)=$vh rise=1 td=$tstart
let q0 = ckr - 40p
let q1 = ckr + 60p
meas tran qin integ i(vsense) from=$&q0 to=$&q1
let cin_ff = abs(qin)/vsup*1e15
echo "clkbuf_ck_input_ff = $&cin_ff"

* gate: every clk0 and clk180 transition must be a full swing, and no pulse may be short
alterparam skew = 0
alterparam gated = 1
reset
tran 1p $&tgate
let n = length(time)
let runts = 0
let pulses = 0
let stops = 0
let min_high = 1
let min_low = 1
let skip = first + 2*per
foreach sig clk0 clk180
  let w = v($sig)
  let st = 0
  if w[0] > vhalf
    let st = 1
  end
  let pend = 0
  let tpend = 0
  let tlast = 0
  let i = 1
  while i < n
    let x = w[i]
    if pend = 0
      if st = 0
        if x > vhalf
          let pend = 1
          let tpend = time[i]
        end
      else
        if x < vhalf
          let pend = 1
          let tpend = time[i]
        end
      end
    else
      if st = 0
        if x > vhigh
          if tlast > skip
            let width = tpend - tlast
            if width < min_low
              let min_low = width
            end
            if width > 1.5*per
              let stops = stops + 1
            end
          end
          let st = 1
          let pend = 0
          let tlast = tpend
          let pulses = pulses + 1
        end
        if x < vhalf
          let runts = runts + 1
          let pend = 0
        end
      else
        if x < vlow
          if tlast > skip
            let width = tpend - tlast
            if width < min_high
              let min_high = width
            end
            if width > 1.5*per
              let stops = stops + 1
            end
          end
          let st = 0
          let pend = 0
          let tlast = tpend
        end
        if x > vhalf
          let runts = runts + 1
          let pend = 0
        end
      end
    end
    let i = i + 1
  end
end
let idle_from = t7 + 2.5*per
let idle_to = idle_from + per
meas tran iidle avg i(vddck) from=$&idle_from to=$&idle_to
let idle_ma = -iidle*1e3
echo "clkbuf_gated_current_ma = $&idle_ma"
let min_high_ps = min_high*1e12
let min_low_ps = min_low*1e12
echo "clkbuf_gate_runts = $&runts"
echo "clkbuf_gate_stops = $&stops"
echo "clkbuf_gate_full_rises = $&pulses"
echo "clkbuf_gate_min_high_ps = $&min_high_ps"
echo "clkbuf_gate_min_low_ps = $&min_low_ps"
echo run_done
.endc
.end
