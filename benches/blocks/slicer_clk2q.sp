slicer_clk2q: rx_dslicer clock-to-output, swing, currents, input load and resolution
.include header.spice
.include cells.spice
.param per=166.67p vin=10m rsrc=300 vcm={vdd-0.12}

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
* The input flips 25 ps after each falling clk edge, so every decision is opposite to the last.
vcm cm 0 {vcm}
rbp cm sp 1k
rbn cm sn 1k
vdiff sp sn dc 0 ac 1 pulse({vin} {-vin} 25p 10p 10p {per-10p} {2*per})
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

* input capacitance per side, differential drive, tracking (clk low) and holding (clk high)
alter vck dc = $&vh
alter vckb dc = 0
ac lin 1 1e9 1e9
let cin_track_ff = 1e15 * imag(i(vminp)) / (2 * pi * 1e9 * 0.5)
echo "cin_track_ff = $&cin_track_ff"
alter vck dc = 0
alter vckb dc = $&vh
ac lin 1 1e9 1e9
let cin_hold_ff = 1e15 * imag(i(vminp)) / (2 * pi * 1e9 * 0.5)
echo "cin_hold_ff = $&cin_hold_ff"

* clock-to-output for a 10 mV input
* Odd edges see -vin and even edges +vin, so every decision flips the output.
tran 0.5p 1.7n
let vo = v(outp) - v(outn)
meas tran tck_even when v(clk)=0.35 rise=6
let tm = tck_even + 0.3 * period
meas tran settled find vo at=$&tm
let half = 0.5 * settled
let worst = 0
let wrong = 0
let k = 5
while k < 10
  meas tran tck when v(clk)=0.35 rise=$&k
  let expect = 1 - 2 * (k - 2 * floor(k / 2))
  let target = expect * half
  meas tran tq when vo=$&target cross=1 td=$&tck
  let delay = tq - tck
  if delay > worst
    let worst = delay
  end
  let tm = tck + 0.3 * period
  meas tran decided find vo at=$&tm
  if decided * expect < 0.1
    let wrong = wrong + 1
  end
  let k = k + 1
end
let clk2q_ps = 1e12 * worst
echo "clk2q_ps = $&clk2q_ps"
echo "clk2q_wrong_decisions = $&wrong"

* hold levels, at 30% of the hold phase after an even and an odd edge
meas tran tck_odd when v(clk)=0.35 rise=7
let tm = tck_even + 0.3 * period
meas tran high find v(outp) at=$&tm
meas tran low find v(outn) at=$&tm
let tm = tck_odd + 0.3 * period
meas tran high_odd find v(outn) at=$&tm
meas tran low_odd find v(outp) at=$&tm
let supply = v(vdd)[0]
let swing_mv = 1000 * (high - low)
let swing_odd_mv = 1000 * (high_odd - low_odd)
let high_drop_mv = 1000 * (supply - high)
let cm_drop_mv = 1000 * (supply - 0.5 * (high + low))
echo "swing_mv = $&swing_mv"
echo "swing_odd_mv = $&swing_odd_mv"
echo "high_drop_mv = $&high_drop_mv"
echo "cm_drop_mv = $&cm_drop_mv"

* clock edge at the pins
meas tran clk_r20 when v(clk)=0.14 rise=7
meas tran clk_r80 when v(clk)=0.56 rise=7
let clk_rise_ps = 1e12 * (clk_r80 - clk_r20)
echo "clk_rise_ps = $&clk_rise_ps"

* currents, and the charge each clock pin takes on its rising edge
let tstop = tck_even + 4 * period
meas tran isupply avg i(vmsupply) from=$&tck_even to=$&tstop
meas tran ibias avg i(vmib) from=$&tck_even to=$&tstop
let supply_ua = 1e6 * isupply
let ib_ua = 1e6 * ibias
echo "supply_ua = $&supply_ua"
echo "ib_ua = $&ib_ua"
let t1 = tck_odd - 20e-12
let t2 = tck_odd + 30e-12
meas tran qclk integ i(vmclk) from=$&t1 to=$&t2
let cclk_ff = 1e15 * qclk / supply
echo "cclk_ff = $&cclk_ff"
meas tran tckb when v(clkb)=0.35 rise=7
let t1 = tckb - 20e-12
let t2 = tckb + 30e-12
meas tran qclkb integ i(vmclkb) from=$&t1 to=$&t2
let cclkb_ff = 1e15 * qclkb / supply
echo "cclkb_ff = $&cclkb_ff"

* resolution: the smallest alternating input whose decisions all alternate
set resolved = 99
foreach x 4 2
  let xp = $x * 1e-3
  let xn = -xp
  alter @vdiff[pulse] = [ $&xp $&xn 25p 10p 10p 156.67p 333.34p ]
  tran 0.5p 1.2n
  let vo = v(outp) - v(outn)
  let good = 0
  let k = 4
  while k < 8
    meas tran tck when v(clk)=0.35 rise=$&k
    let tm = tck + 0.3 * period
    meas tran decided find vo at=$&tm
    let expect = 1 - 2 * (k - 2 * floor(k / 2))
    if decided * expect > 0.1
      let good = good + 1
    end
    let k = k + 1
  end
  echo "resolve $x mV: $&good of 4"
  if good = 4
    set resolved = $x
  end
end
echo "resolved_mv = $resolved"

* enable low
alter ven dc = 0
op
let off_ua = 1e6 * i(vmsupply)
echo "supply_off_ua = $&off_ua"

echo run_done
.endc
.end
