cml_latch: slave latch tail current and swing in both phases, clock-to-output and supply current
.include header.spice
.include cells.spice
.param per=166.67p vin=10m rsrc=300 vcm={vdd-0.12}

* supplies, with a meter on the latch's own pin
vdd vdd 0 {vdd}
vmlatch vdd la_vdd 0
ven en 0 {vdd}

* 20 uA references through a PMOS mirror, as the bias cell would feed them
iref ref 0 20u
Nref ref ref vdd vdd pmos_lvt l=20n nfin=8  $ mirror diode, equal to each output
Nib_slicer ib_slicer ref vdd vdd pmos_lvt l=20n nfin=8  $ 1:1, slicer ib
Nib_latch ib_latch_m ref vdd vdd pmos_lvt l=20n nfin=8  $ 1:1, latch ib
vmib ib_latch_m ib_latch 0
Nib_fast ib_fast ref vdd vdd pmos_lvt l=20n nfin=8  $ 1:1, fast RC tap ib
Nib_slow ib_slow ref vdd vdd pmos_lvt l=20n nfin=8  $ 1:1, slow RC tap ib
Nib_h1 h1_diode ref vdd vdd pmos_lvt l=20n nfin=8  $ 1:1, h1 pair bias
Nh1_diode h1_diode h1_diode 0 0 nmos_lvt l=20n nfin=4  $ h1 mirror diode, 5 uA a fin

* 6 GHz clocks through two CMOS inverters each
vck ck_src 0 pulse(0 {vdd} 0 15p 15p {per/2-15p} {per})
vckb ckb_src 0 pulse({vdd} 0 0 15p 15p {per/2-15p} {per})
Nck1p ck1 ck_src vdd vdd pmos_lvt l=20n nfin=6  $ first inverter
Nck1n ck1 ck_src 0 0 nmos_lvt l=20n nfin=4  $ first inverter
Nck2p clkb ck1 vdd vdd pmos_lvt l=20n nfin=9  $ clock driver: about 20 ps edges at the pins
Nck2n clkb ck1 0 0 nmos_lvt l=20n nfin=6  $ clock driver: about 20 ps edges at the pins
Nckb1p ckb1 ckb_src vdd vdd pmos_lvt l=20n nfin=6  $ first inverter
Nckb1n ckb1 ckb_src 0 0 nmos_lvt l=20n nfin=4  $ first inverter
Nckb2p clk ckb1 vdd vdd pmos_lvt l=20n nfin=9  $ clock driver: about 20 ps edges at the pins
Nckb2n clk ckb1 0 0 nmos_lvt l=20n nfin=6  $ clock driver: about 20 ps edges at the pins
Cw_clk clk 0 {wire_cap}
Cw_clkb clkb 0 {wire_cap}

* summer-like source: a floating differential step on the common mode, 300 ohm a side
* The input flips 25 ps after each falling clk edge, so every decision is opposite to the last.
vcm cm 0 {vcm}
rbp cm sp 1k
rbn cm sn 1k
vdiff sp sn pulse({vin} {-vin} 25p 10p 10p {per-10p} {2*per})
rsp sp inp {rsrc}
rsn sn inn {rsrc}
Csum_p inp 0 3f
Csum_n inn 0 3f

* slicer with its trim and level at code 0, and the opposite summer's h1 pair on its outputs
xslicer inp inn clk clkb slp sln 0 0 0 0 0 0 ib_slicer en vdd 0 rx_dslicer
Nh1p h1_outn slp h1_tail 0 nmos_lvt l=20n nfin=8  $ h1 pair, as in the summer
Nh1n h1_outp sln h1_tail 0 nmos_lvt l=20n nfin=8  $ h1 pair, as in the summer
Nh1_tail h1_tail h1_diode 0 0 nmos_lvt l=20n nfin=20  $ h1 tail, 100 uA
rh1p vdd h1_outp 300
rh1n vdd h1_outn 300
Cw_slp slp 0 {wire_cap}
Cw_sln sln 0 {wire_cap}

* latch under test
xlatch slp sln clk clkb lap lan ib_latch en la_vdd 0 cml_latch
Cw_lap lap 0 {wire_cap}
Cw_lan lan 0 {wire_cap}

* latch loads: converter and the even data pairs of both RC taps
* The odd pairs sit on a static CML level, as the opposite latch would hold them.
xc2c lap lan data vdd 0 rx_c2c
Ndata_p data_l data vdd vdd pmos_lvt l=20n nfin=3  $ demux input load
Ndata_n data_l data 0 0 nmos_lvt l=20n nfin=2  $ demux input load
rodd_p vdd odd_p 1k
rodd_n vdd odd_n 1k
iodd odd_n 0 300u
xrcf lap lan odd_p odd_n clk clkb rcf_p rcf_n 0 0 0 0 ib_fast en vdd 0 rx_rctap slow=0
xrcs lap lan odd_p odd_n clk clkb rcs_p rcs_n 0 0 0 0 ib_slow en vdd 0 rx_rctap slow=1
Cw_data data 0 {wire_cap}

.control
let period = 166.67e-12
let missing = 0

tran 0.5p 1.9n
let vo = v(lap) - v(lan)
let size = abs(vo)

* phase windows, tail current and swing
* Each window closes 13 ps before the next clk edge, clear of its slope. The clock-to-output
* delay runs from the rising clk edge to the latch output's zero crossing, so it includes the
* slicer's own resolution of 10 mV. A sentinel is set before each measure, because a failed
* measure keeps its old value.
let trans_sum = 0
let hold_sum = 0
let trans_swing_sum = 0
let hold_swing_sum = 0
let delay_worst = 0
let count = 0
let k = 5
while k < 10
  let tck = -1
  let tfall = -1
  let tq = -1
  meas tran tck when v(clk)=0.35 rise=$&k
  meas tran tfall when v(clk)=0.35 fall=1 td=$&tck
  meas tran tq when vo=0 cross=1 td=$&tck
  if tck < 0 | tfall < 0 | tq < 0
    let missing = missing + 1
  else
    let t1 = tfall - 0.2 * period
    let t2 = tfall - 0.08 * period
    let t3 = tck + 0.8 * period
    let t4 = tck + 0.92 * period
    let itrans = -1
    let ihold = -1
    let strans = -1
    let shold = -1
    meas tran itrans avg i(vmlatch) from=$&t1 to=$&t2
    meas tran ihold avg i(vmlatch) from=$&t3 to=$&t4
    meas tran strans avg size from=$&t1 to=$&t2
    meas tran shold avg size from=$&t3 to=$&t4
    if itrans < 0 | ihold < 0 | strans < 0 | shold < 0
      let missing = missing + 1
    else
      let trans_sum = trans_sum + itrans
      let hold_sum = hold_sum + ihold
      let trans_swing_sum = trans_swing_sum + strans
      let hold_swing_sum = hold_swing_sum + shold
      let count = count + 1
    end
    if tq - tck > delay_worst
      let delay_worst = tq - tck
    end
  end
  let k = k + 1
end

* phase figures
if count > 0
  let tail_transparent_ua = 1e6 * trans_sum / count
  let tail_hold_ua = 1e6 * hold_sum / count
  let tail_step_pct = 100 * (tail_hold_ua - tail_transparent_ua) / tail_transparent_ua
  let swing_transparent_mv = 1000 * trans_swing_sum / count
  let swing_hold_mv = 1000 * hold_swing_sum / count
  let clk2q_ps = 1e12 * delay_worst
  echo "tail_transparent_ua = $&tail_transparent_ua"
  echo "tail_hold_ua = $&tail_hold_ua"
  echo "tail_step_pct = $&tail_step_pct"
  echo "swing_transparent_mv = $&swing_transparent_mv"
  echo "swing_hold_mv = $&swing_hold_mv"
  echo "clk2q_ps = $&clk2q_ps"
end
echo "phases_measured = $&count"

* decisions, read at the end of each hold phase
let wrong = 0
let k = 5
while k < 10
  let tck = -1
  let held = -99
  meas tran tck when v(clk)=0.35 rise=$&k
  if tck > 0
    let tm = tck + 0.98 * period
    meas tran held find vo at=$&tm
  end
  if held < -9
    let missing = missing + 1
  else
    let expect = 1 - 2 * (k - 2 * floor(k / 2))
    if held * expect < 0.1
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* clock edge at the pins, 10 to 90 %
let edge_low = -1
let edge_high = -1
let level_low = 0.1 * v(vdd)[0]
let level_high = 0.9 * v(vdd)[0]
meas tran edge_low when v(clk)=$&level_low rise=7
meas tran edge_high when v(clk)=$&level_high rise=7
if edge_low < 0 | edge_high < 0
  let missing = missing + 1
else
  let clk_rise_ps = 1e12 * (edge_high - edge_low)
  echo "clk_rise_ps = $&clk_rise_ps"
end

* supply and bias currents over whole periods
let isupply = -1
let ibias = -1
let tstart = 2 * period
let tstop = 10 * period
meas tran isupply avg i(vmlatch) from=$&tstart to=$&tstop
meas tran ibias avg i(vmib) from=$&tstart to=$&tstop
if isupply < 0 | ibias < 0
  let missing = missing + 1
else
  let supply_ua = 1e6 * isupply
  let ib_ua = 1e6 * ibias
  echo "supply_ua = $&supply_ua"
  echo "ib_ua = $&ib_ua"
end

echo "measures_missing = $&missing"
echo run_done
.endc
.end
