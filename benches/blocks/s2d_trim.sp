rx_s2d trim sweep: offset against code over all 64 codes, mission and cal, operating point and transient
.include header.spice
.include cells.spice

* supplies
vsup vdd 0 {vdd}
vs2d vdds2d 0 {vdd}

* pad held at the data centre through the 50 ohm source and the termination
.param rterm={50*res_scale}
.param vmid={vdd-0.068*(rterm+50)/rterm}
vsrc srcm 0 {vmid}
etrimp src srcm dtrim 0 {-0.5*(rterm+50)/rterm}
rsrc src pad 50
Xterm pad in vdd 0 rx_term

* vref: the clock receiver's network seen from one slice
vrc vrc 0 {vdd-0.068}
etrimr vrs vrc dtrim 0 0.5
rref vrs vref {5k*res_scale}
cref vref 0 {2p*cap_scale}

* differential trim drive, half on vref and half on the pad, so the gates keep their
* common mode while the null is searched
vtrim dtrim 0 0

* trim code and controls
* For the transient the code walks 0..31 then -32..-1 as a binary counter, one code per
* window. The bits are staggered by 3 ps so that no two source corners meet.
.param win=0.4n
.param tmode=0
vt0 t0 0 dc 0 pulse(0 {vdd*tmode} {1*win} 20p 20p {1*win-20p} {2*win})
vt1 t1 0 dc 0 pulse(0 {vdd*tmode} {2*win+3p} 20p 20p {2*win-20p} {4*win})
vt2 t2 0 dc 0 pulse(0 {vdd*tmode} {4*win+6p} 20p 20p {4*win-20p} {8*win})
vt3 t3 0 dc 0 pulse(0 {vdd*tmode} {8*win+9p} 20p 20p {8*win-20p} {16*win})
vt4 t4 0 dc 0 pulse(0 {vdd*tmode} {16*win+12p} 20p 20p {16*win-20p} {32*win})
vt5 t5 0 dc 0 pulse(0 {vdd*tmode} {32*win+15p} 20p 20p {32*win-20p} {64*win})
vcal cal 0 0
ven en 0 {vdd}
iib vdd ib 20u
rib vdd ib 1meg

Xs2d in vref outp outn t0 t1 t2 t3 t4 t5 cal ib en vdds2d 0 rx_s2d

* load: the even and odd summers' main pairs
vcml cml 0 {vdd-0.15}
vcode0 c0 0 0
iibe vdd ibe 20u
iibo vdd ibo 20u
Xsume outp outn cml cml cml cml cml cml sep sen c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibe en vdd 0 rx_summer
Xsumo outp outn cml cml cml cml cml cml sop son c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibo en vdd 0 rx_summer
Cse1 sep 0 3f
Cse2 sen 0 3f
Cso1 sop 0 3f
Cso2 son 0 3f
Cwire1 outp 0 1f
Cwire2 outn 0 1f

.option method=gear

.control
set noaskquit

* mission-mode operating point at code 0
op
let vddv = v(vdd)
set vddv = "$&vddv"
destroy all

* results, kept in their own plot
setplot new
set results = $curplot
let offset = vector(64)*0
let vod_mission = vector(64)*0
let vod_cal = vector(64)*0
let cal_offset = vector(64)*0
let failed = 0

* codes -32..31, one operating point in each mode and a null search in mission mode
* The null is searched within 30 mV of its nominal place, and a miss counts as a failure.
* A failed operating point leaves the previous plot current, so each result is checked
* for a new plot and for finite node voltages.
let k = 0
repeat 64
  let code = k - 32
  let u = k
  let b5 = floor(u/32)
  let u = u - 32*b5
  let b4 = floor(u/16)
  let u = u - 16*b4
  let b3 = floor(u/8)
  let u = u - 8*b3
  let b2 = floor(u/4)
  let u = u - 4*b2
  let b1 = floor(u/2)
  let b0 = u - 2*b1
  let v0 = b0*$vddv
  let v1 = b1*$vddv
  let v2 = b2*$vddv
  let v3 = b3*$vddv
  let v4 = b4*$vddv
  let v5 = (1 - b5)*$vddv
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  alter vt5 dc = $&v5
  set k = "$&k"
  set code = "$&code"

  alter vcal dc = 0
  op
  set vodm = -99
  strcmp same $curplot $results
  if $same ne 0
    let okm = abs(v(outp)) lt 2 and abs(v(outn)) lt 2 and abs(v(xs2d.srcn)) lt 2
    if okm ne 0
      let vod = v(outp) - v(outn)
      set vodm = "$&vod"
    end
    destroy $curplot
  end
  setplot $results
  let vod_mission[$k] = $vodm
  if $vodm eq -99
    echo "error: mission-mode operating point failed at code $code"
    let failed = failed + 1
  end

  alter vcal dc = $vddv
  op
  set vodc = -99
  strcmp same $curplot $results
  if $same ne 0
    let okc = abs(v(outp)) lt 2 and abs(v(outn)) lt 2 and abs(v(xs2d.srcn)) lt 2
    if okc ne 0
      let vod = v(outp) - v(outn)
      set vodc = "$&vod"
    end
    destroy $curplot
  end
  setplot $results
  let vod_cal[$k] = $vodc
  if $vodc eq -99
    echo "error: cal-mode operating point failed at code $code"
    let failed = failed + 1
  end

  alter vcal dc = 0
  let lo = code*2.95e-3 - 0.03
  let hi = code*2.95e-3 + 0.03
  set lo = "$&lo"
  set hi = "$&hi"
  dc vtrim $lo $hi 3m
  set trim = -999
  strcmp same $curplot $results
  if $same ne 0
    let vod = v(outp) - v(outn)
    let dvin = v(vref) - v(in)
    let vnull = -99
    meas dc vnull find dvin when vod=0
    let slope = abs(deriv(vod)/deriv(dvin))
    let gnull = 0
    meas dc gnull find slope when vod=0
    if vnull ne -99
      let trim = vnull*1e3
      set trim = "$&trim"
      set gnull = "$&gnull"
    end
    destroy $curplot
  end
  setplot $results
  let offset[$k] = $trim
  if $trim ne -999
    let cal_offset[$k] = vod_cal[$k]/$gnull*1e3
  end
  if $trim eq -999
    echo "error: no null at code $code"
    let failed = failed + 1
  end
  echo "s2d_trim_code$code = $trim"
  let k = k + 1
end
rusage time

* step statistics over the 63 code steps
let steps = offset[1,63] - offset[0,62]
let step_mean = mean(steps)
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let wrong_sign = 63*mean(steps lt 0)
let range_lo = offset[0]
let range_hi = offset[63]
echo "s2d_trim_step_mean_mv = $&step_mean"
echo "s2d_trim_step_min_mv = $&step_min"
echo "s2d_trim_step_max_mv = $&step_max"
echo "s2d_trim_wrong_sign_steps = $&wrong_sign"
echo "s2d_trim_low_mv = $&range_lo"
echo "s2d_trim_high_mv = $&range_hi"

* cal mode: the output with the reference gate on the input, referred to the input
* by the mission-mode gain at the null, against the mission-mode offset
let cal_error = vecmax(abs(cal_offset - offset))
echo "s2d_trim_cal_worst_error_mv = $&cal_error"

* transient walking every code in mission mode, each window against its operating point
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alterparam tmode=1
reset
tran 1p 25.6n 0 2p
set tranplot = $curplot
let vodt = v(outp) - v(outn)
let tran_misses = 0
let tran_worst = 0
let w = 0
repeat 64
  let tend = (w + 1)*0.4e-9 - 10e-12
  let tbeg = tend - 40e-12
  let kw = w + 32 - 64*floor((w + 32)/64)
  set tbeg = "$&tbeg"
  set tend = "$&tend"
  set kw = "$&kw"
  meas tran vodw avg vodt from=$tbeg to=$tend
  let miss = abs(vodw - {$results}.vod_mission[$kw])*1e3
  if miss gt tran_worst
    let tran_worst = miss
  end
  if miss gt 1
    let tran_misses = tran_misses + 1
  end
  let w = w + 1
end
set misses = "$&tran_misses"
echo "s2d_trim_tran_worst_mv = $&tran_worst"
echo "s2d_trim_tran_misses = $&tran_misses"
setplot $results
let failed = failed + $misses
echo "s2d_trim_failed_codes = $&failed"
rusage time
echo run_done
.endc
.end
