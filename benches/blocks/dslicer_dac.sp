dslicer_dac: rx_dslicer static and sampled threshold against the trim code, at two input common modes
.include header.spice
.include cells.spice
.param per=166.67p rsrc=300

* supplies, with meters on the slicer's own pins
vdd vdd 0 {vdd}
vmsupply vdd sl_vdd 0
ven en 0 {vdd}

* 20 uA reference through a PMOS mirror, as the bias cell would feed it
iref ref 0 20u
Nref ref ref vdd vdd pmos_lvt l=20n nfin=8
Nib_slicer ib_slicer_m ref vdd vdd pmos_lvt l=20n nfin=8
vmib ib_slicer_m ib_slicer 0
Nib_latch ib_latch ref vdd vdd pmos_lvt l=20n nfin=8
Nib_h1 h1_diode ref vdd vdd pmos_lvt l=20n nfin=8
Nh1_diode h1_diode h1_diode 0 0 nmos_lvt l=20n nfin=4

* 6 GHz clocks through two CMOS inverters each
vck ck_src 0 dc 0 pulse(0 {vdd} 0 15p 15p {per/2-15p} {per})
vckb ckb_src 0 dc {vdd} pulse({vdd} 0 0 15p 15p {per/2-15p} {per})
Nck1p ck1 ck_src vdd vdd pmos_lvt l=20n nfin=6
Nck1n ck1 ck_src 0 0 nmos_lvt l=20n nfin=4
Nck2p clkb_drv ck1 vdd vdd pmos_lvt l=20n nfin=18
Nck2n clkb_drv ck1 0 0 nmos_lvt l=20n nfin=12
Nckb1p ckb1 ckb_src vdd vdd pmos_lvt l=20n nfin=6
Nckb1n ckb1 ckb_src 0 0 nmos_lvt l=20n nfin=4
Nckb2p clk_drv ckb1 vdd vdd pmos_lvt l=20n nfin=18
Nckb2n clk_drv ckb1 0 0 nmos_lvt l=20n nfin=12
vmclk clk_drv clk 0
vmclkb clkb_drv clkb 0
Cw_clk clk 0 {wire_cap}
Cw_clkb clkb 0 {wire_cap}

* summer-like source: a floating differential step on the common mode, 300 ohm a side
vcm cm 0 {vdd}
rbp cm sp 1k
rbn cm sn 1k
vdiff sp sn dc 0 pwl(0 0 1n 0)
rsp sp inp_m {rsrc}
rsn sn inn_m {rsrc}
vminp inp_m inp 0
vminn inn_m inn 0
Csum_p inp 0 3f
Csum_n inn 0 3f

* trim code
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0

* slicer under test
xslicer inp inn clk clkb outp outn t0 t1 t2 t3 t4 t5 ib_slicer en sl_vdd 0 rx_dslicer

* next stages: slave latch, and the opposite summer's h1 pair
xlatch outp outn clk clkb latp latn ib_latch en vdd 0 cml_latch
Nh1p h1_outn outp h1_tail 0 nmos_lvt l=20n nfin=8
Nh1n h1_outp outn h1_tail 0 nmos_lvt l=20n nfin=8
Nh1_tail h1_tail h1_diode 0 0 nmos_lvt l=20n nfin=20
rh1p vdd h1_outp 300
rh1n vdd h1_outn 300

* latch loads: CML-to-CMOS converter and one RC tap data pair
xc2c latp latn c2c_out vdd 0 rx_c2c
Nrc_p rc_outn latp rc_tail 0 nmos_lvt l=20n nfin=4
Nrc_n rc_outp latn rc_tail 0 nmos_lvt l=20n nfin=4
rrc_tail rc_tail 0 2k
rrcp vdd rc_outp 1k
rrcn vdd rc_outn 1k
Nc2c_loadp c2c_load c2c_out vdd vdd pmos_lvt l=20n nfin=3
Nc2c_loadn c2c_load c2c_out 0 0 nmos_lvt l=20n nfin=2

.control
let vh = 0.7
let period = 166.67e-12
* The slicer calibration runs with the summers' tails off, so the inputs sit at vdd. In
* mission they sit 0.15 to 0.18 V lower. Every figure is printed for both.
let supply = @vdd[dc]
foreach drop 0 0.18
  if $drop = 0
    set mode = calibration
  else
    set mode = mission
  end
  let input_level = supply - $drop
  alter vcm dc = $&input_level

  * static threshold at every code, slicer tracking
  alter vck dc = $&vh
  alter vckb dc = 0
  let statics = vector(64)
  let n = 0
  while n < 64
    let c = n - 32
    if c < 0
      let c = c + 64
    end
    let k = 0
    while k < 6
      let bit = c - 2 * floor(c / 2)
      let c = floor(c / 2)
      let level = bit * vh
      alter vt$&k dc = $&level
      let k = k + 1
    end
    dc vdiff -0.2 0.2 0.001
    let vt = v(outp) - v(outn)
    meas dc static when vt=0 cross=1
    let statics[n] = static
    let n = n + 1
  end
  let lsb = (statics[63] - statics[0]) / 63
  let worst = 0
  let falls = 0
  let n = 1
  while n < 64
    let ratio = (statics[n] - statics[n - 1]) / lsb
    if ratio < 0
      let falls = falls + 1
    end
    if abs(ratio) > worst
      let worst = abs(ratio)
    end
    let n = n + 1
  end
  let static_lsb_mv = 1000 * lsb
  let smallest = 1e9
  let n = 1
  while n < 64
    let ratio = (statics[n] - statics[n - 1]) / lsb
    if ratio < smallest
      let smallest = ratio
    end
    let n = n + 1
  end
  echo "static_lsb_mv_$mode = $&static_lsb_mv"
  let static_max_mv = 1000 * statics[63]
  let static_min_mv = 1000 * statics[0]
  echo "static_max_mv_$mode = $&static_max_mv"
  echo "static_min_mv_$mode = $&static_min_mv"
  echo "static_worst_step_lsb_$mode = $&worst"
  echo "static_smallest_step_lsb_$mode = $&smallest"
  echo "static_falls_$mode = $&falls"

  * codes as 1000 + code
  set failures = 0
  foreach entry 1000 1001 999 1016 984 1031 968

    * set the code bits
    let kind = floor(($entry + 500) / 1000)
    let code = $entry - 1000 * kind
    let k = 0
    while k < 6
      alter vt$&k dc = 0
      let k = k + 1
    end
    let width = 6
    let c = code
    if c < 0
      let c = c + 2 ^ width
    end
    let k = 0
    while k < width
      let bit = c - 2 * floor(c / 2)
      let c = floor(c / 2)
      if bit > 0
        alter vt$&k dc = $&vh
      end
      let k = k + 1
    end

    * static threshold, slicer tracking
    alter vck dc = $&vh
    alter vckb dc = 0
    dc vdiff -0.3 0.3 0.002
    let vt = v(outp) - v(outn)
    meas dc static when vt=0 cross=1
    * first guess: the sampled threshold sits up to a third outside the static one
    let estimate = 1.1 * static
    set static = "$&static"

    * sampled threshold: two inputs 4 mV either side, each after a 0 and after a 1
    * Edge pattern: far+, far-, high, far+, high, far-, low, far+, low. The outputs are read 5 ps
    * after each test edge, while the latch still grows in proportion to what it sampled.
    set guess = "$&estimate"
    foreach pass 1 2
      let high = $guess + 4e-3
      let low = $guess - 4e-3
      let farp = $guess + 60e-3
      let farn = $guess - 60e-3
      let levels = vector(9)
      let levels[0] = farp
      let levels[1] = farn
      let levels[2] = high
      let levels[3] = farp
      let levels[4] = high
      let levels[5] = farn
      let levels[6] = low
      let levels[7] = farp
      let levels[8] = low
      let points = vector(40)
      let j = 0
      while j < 9
        let tstart = j * period + 25e-12
        let points[4 * j] = tstart
        let points[4 * j + 1] = levels[j]
        let points[4 * j + 2] = tstart + period - 10e-12
        let points[4 * j + 3] = levels[j]
        let j = j + 1
      end
      let points[36] = 9 * period + 25e-12
      let points[37] = low
      let points[38] = 10 * period
      let points[39] = low
      set high = "$&high"
      set low = "$&low"
      alter @vdiff[pwl] = points
      alter vck dc = 0
      alter vckb dc = $&vh
      tran 0.5p 1.55n
      let vo = v(outp) - v(outn)
      let sample = vector(4)
      let j = 0
      foreach edge 3 5 7 9
        meas tran tck when v(clk)=0.35 rise=$edge
        let tm = tck + 5e-12
        meas tran value find vo at=$&tm
        let sample[j] = value
        let j = j + 1
      end
      let gain = (sample[0] + sample[1] - sample[2] - sample[3]) / (2 * ($high - $low))
      let sampled = $high - (sample[0] + sample[1]) / (2 * gain)
      let memory = (sample[1] - sample[0] + sample[3] - sample[2]) / (4 * gain)
      * a second pass centres the test inputs on the first pass's threshold
      if gain > 0
        set guess = "$&sampled"
      end
    end
    if gain <= 0
      let count = $failures + 1
      set failures = "$&count"
    end
    let static_mv = 1000 * $static
    let sampled_mv = 1000 * sampled
    let memory_mv = 1000 * memory
    echo "code $entry static_mv $&static_mv sampled_mv $&sampled_mv memory_mv $&memory_mv gain $&gain"
    set sampled_$entry = "$&sampled_mv"
    set memory_$entry = "$&memory_mv"
  end

  * figures
  let trim_step_mv = ($sampled_1016 - $sampled_984) / 32
  let trim_unit_mv = ($sampled_1001 - $sampled_999) / 2
  echo "offset_code0_mv_$mode = $sampled_1000"
  echo "trim_unit_mv_$mode = $&trim_unit_mv"
  echo "trim_step_mv_$mode = $&trim_step_mv"
  echo "trim_plus16_mv_$mode = $sampled_1016"
  echo "trim_minus16_mv_$mode = $sampled_984"
  echo "trim_max_mv_$mode = $sampled_1031"
  echo "trim_min_mv_$mode = $sampled_968"
  echo "memory_code0_mv_$mode = $memory_1000"
  echo "sampled_failures_$mode = $failures"

end

* enable low, with every code bit low and then high
* The tail nodes must sit parked near vdd, and the operating point must converge without a
* shunt. Old plots are dropped first, so a failed op cannot leave stale node voltages behind.
alter ven dc = 0
foreach high 0 1
  destroy all
  let level = $high * vh
  let k = 0
  while k < 6
    alter vt$&k dc = $&level
    let k = k + 1
  end
  op
  let worst = 0
  foreach node tail source common
    let drop = v(vdd) - v(xslicer.$node)
    if drop > worst
      let worst = drop
    end
  end
  let park_drop_mv = 1000 * worst
  let off_ua = 1e6 * i(vmsupply)
  if $high = 0
    echo "off_park_drop_codes_low_mv = $&park_drop_mv"
    echo "supply_off_codes_low_ua = $&off_ua"
  else
    echo "off_park_drop_codes_high_mv = $&park_drop_mv"
    echo "supply_off_codes_high_ua = $&off_ua"
  end
end
echo run_done
.endc
.end
