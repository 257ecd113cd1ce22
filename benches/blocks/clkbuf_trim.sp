clkbuf_trim: delay from ck to clk0 against the phase code, range, step and monotonicity

* Codes first_code, first_code+stride, ... up to last_code, and last_code itself. The default is
* 0, 8, ..., 56, 63; stride=1 gives the full sweep, which can be split over runs by first_code
* and last_code (let the pieces overlap by one code so every step is seen). The defaults stand
* ahead of the header so that a value given to the runner, which lands in the header, wins.
.param first_code=0 last_code=63 stride=8
.include header.spice
.include cells.spice

.param period=166.667p ramp=18.75p first=20p code=0
.csparam first_code={first_code} last_code={last_code} stride={stride}
.csparam period={period} vhalf={vdd/2} tstop={first+3*period+340p}

* supplies
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}

* The -40 C models need a shunt on every node to find the operating point of the whole deck.
* 100 MOhm, because with 100 GOhm the operating point ran into NaN at ff_cold for some codes,
* and with 1 GOhm it failed from code 40 up at ff_cold with slow passives. Against 1 GOhm the
* delays moved by under 3 fs at tt, ss_cold and ff_cold.
.option rshunt=1e8

* forwarded clock legs as rx_ckrcv delivers them: 15 ps edges (10-90), no leg skew,
* loaded by the other fifteen buffer inputs and their wire
vck cks 0 pulse(0 {vdd} {first} {ramp} {ramp} {period/2-ramp} {period})
vckb ckbs 0 pulse({vdd} 0 {first} {ramp} {ramp} {period/2-ramp} {period})
rck cks ck 100
rckb ckbs ckb 100
cck ck 0 12f
cckb ckb 0 12f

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

* clock enable from the logic, high
ven ens 0 {vdd}
ren ens en 1k

Xbuf ck ckb p0 p1 p2 p3 p4 p5 clk0 clk180 cku cku_b en vddck 0 rx_clkbuf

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
let delays = vector(64)
let done = vector(64)*0
let runs = 0
let code = first_code
let final = 0
while final = 0
  if code >= last_code
    let code = last_code
    let final = 1
  end
  alterparam code = $&code
  reset
  tran 1p $&tstop

  * The gate opens a cycle after power-up, so clk0 edges are paired with ck edges through the
  * ungated cku: rising edge 4 of ck gives rising edge 4 of cku, and clk0 follows cku closely.
  meas tran tck when v(ck)=$vh rise=4
  meas tran tku when v(cku)=$vh rise=4
  let tfrom = tku - 50p
  meas tran tc0 when v(clk0)=$vh rise=1 td=$&tfrom
  let delay = (tc0 - tck)*1e12
  let cku_delay = (tku - tck)*1e12
  let delays[code] = delay
  let done[code] = 1
  let runs = runs + 1
  echo "clkbuf_delay_ps_c$&code = $&delay"
  echo "clkbuf_cku_delay_ps_c$&code = $&cku_delay"
  let code = code + stride
end

* range, step and monotonicity over the codes run
let lo = first_code
let hi = last_code
let range = delays[hi] - delays[lo]
let lsb = range/(hi - lo)
let step_max = -1e3
let step_min = 1e3
let k = lo + stride
let prev = lo
let more = 1
while more = 1
  if k >= hi
    let k = hi
    let more = 0
  end
  let step = (delays[k] - delays[prev])/(k - prev)
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let prev = k
  let k = k + stride
end
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
echo "clkbuf_trim_range_ps = $&range"
echo "clkbuf_trim_lsb_ps = $&lsb"
echo "clkbuf_trim_step_max_ps = $&step_max"
echo "clkbuf_trim_step_min_ps = $&step_min"
echo "clkbuf_trim_monotonic = $&monotonic"
echo "clkbuf_trim_codes_run = $&runs"
if done[32] = 1
  if lo = 0
    if hi = 63
      let below = delays[32] - delays[0]
      let above = delays[63] - delays[32]
      echo "clkbuf_trim_below_32_ps = $&below"
      echo "clkbuf_trim_above_32_ps = $&above"
    end
  end
end
echo run_done
.endc
.end
