rx_ckrcv block bench: duty cycle and delay of ck and ckb, vref, current
.include header.spice
.include cells.spice

* supplies, the receiver on its own rail
vsup vdd 0 {vdd}
vrx vddrx 0 {vdd}

* clock legs after the lossy trace: the 6 GHz fundamental from a 50 ohm source.
* The open-circuit amplitude is set so that the pad (50 ohm to vdd with 150 fF)
* carries amp peak on each leg, around the centre of the data swing.
.param amp=0.04
.param vmid={vdd-0.068*(1+1/res_scale)}
.param en_end=1
.param vsamp={amp*sqrt((1+1/res_scale)**2+(50*2*3.14159265*6e9*150e-15*cap_scale)**2)}
vlegp legp 0 sin({vmid} {vsamp} 6G 0 0 0)
vlegn legn 0 sin({vmid} {vsamp} 6G 0 0 180)
rlegp legp padp 50
rlegn legn padn 50

* bias pin fed like a bias output, en from the logic behind its driver resistance
iib vdd ib 20u
rib vdd ib 1meg
ven ens 0 pwl(0 {vdd} 9.5n {vdd} 9.53n {vdd*en_end})
ren ens en 100

Xck padp padn ck ckb vref ib en vddrx 0 rx_ckrcv

* load: sixteen clock-buffer inputs and their wire on each output
Cck ck 0 15f
Cckb ckb 0 15f

* vref load: sixteen S2D reference gates
Cvref vref 0 {16*3.5f}

.option method=gear

.control
set noaskquit

foreach a 0.04 0.07
  alterparam amp = $a
  alterparam en_end = 0
  reset
  tran 0.5p 10.5n 0 0.5p
  let hv = v(vdd)[0]/2
  set hv = "$&hv"
  let vd = v(padp) - v(padn)
  let mv = $a*1000
  set tag = "$&mv"

  * pad level and swing
  meas tran padpp pp v(padp) from=7n to=9n
  let padpk = padpp/2*1e3
  echo "ckrcv_pad_peak_mv_a$tag = $&padpk"

  * duty cycle over ten periods, ck and ckb
  meas tran r1 when v(ck)=$hv rise=1 td=7n
  set r1 = "$&r1"
  meas tran f1 when v(ck)=$hv fall=1 td=$r1
  meas tran r11 when v(ck)=$hv rise=11 td=7n
  set r11 = "$&r11"
  meas tran f11 when v(ck)=$hv fall=1 td=$r11
  let per = (r11 - r1)/10
  let duty = ((f1 - r1) + (f11 - r11))/2/per*100
  let freq = 1/per/1e9
  echo "ckrcv_freq_ghz_a$tag = $&freq"
  echo "ckrcv_ck_duty_pct_a$tag = $&duty"
  meas tran br1 when v(ckb)=$hv rise=1 td=7n
  set br1 = "$&br1"
  meas tran bf1 when v(ckb)=$hv fall=1 td=$br1
  meas tran br11 when v(ckb)=$hv rise=11 td=7n
  set br11 = "$&br11"
  meas tran bf11 when v(ckb)=$hv fall=1 td=$br11
  let dutyb = ((bf1 - br1) + (bf11 - br11))/2/per*100
  echo "ckrcv_ckb_duty_pct_a$tag = $&dutyb"

  * delay from the rising pad crossing to the rising ck, and ckb against ck
  meas tran tpad when vd=0 rise=1 td=7n
  set tpad = "$&tpad"
  meas tran tck when v(ck)=$hv rise=1 td=$tpad
  set tck = "$&tck"
  meas tran tckb when v(ckb)=$hv fall=1 td=$tpad
  let delay = (tck - tpad)*1e12
  let skew = (tckb - tck)*1e12
  echo "ckrcv_delay_ps_a$tag = $&delay"
  echo "ckrcv_ckb_skew_ps_a$tag = $&skew"

  * edges, 20 to 80 percent
  let v20 = 0.4*hv
  let v80 = 1.6*hv
  set v20 = "$&v20"
  set v80 = "$&v80"
  let tedge = tck - 50p
  set tedge = "$&tedge"
  meas tran e20 when v(ck)=$v20 rise=1 td=$tedge
  meas tran e80 when v(ck)=$v80 rise=1 td=$tedge
  let edge = (e80 - e20)*1e12
  echo "ckrcv_ck_rise_ps_a$tag = $&edge"

  * vref and the receiver's own current (the terminations carry the driver's current)
  meas tran vrefavg avg v(vref) from=7n to=9n
  meas tran vrefpp pp v(vref) from=7n to=9n
  meas tran irxavg avg i(vrx) from=7n to=9n
  meas tran padpavg avg v(padp) from=7n to=9n
  meas tran padnavg avg v(padn) from=7n to=9n
  let vdc = v(vdd)[0]
  let iterm = (2*vdc - padpavg - padnavg)/@r.xck.r1[resistance]
  let irx = (-irxavg - iterm)*1e3
  let vrefdrop = (vdc - vrefavg)*1e3
  let ripple = vrefpp*1e3
  echo "ckrcv_vref_drop_mv_a$tag = $&vrefdrop"
  echo "ckrcv_vref_ripple_mv_a$tag = $&ripple"
  echo "ckrcv_current_ma_a$tag = $&irx"

  * en low from 9.5 ns: ck parks low and ckb high
  meas tran ckoff avg v(ck) from=10.3n to=10.5n
  meas tran ckboff avg v(ckb) from=10.3n to=10.5n
  meas tran ioffavg avg i(vrx) from=10.3n to=10.5n
  let ioff = (-ioffavg - iterm)*1e6
  echo "ckrcv_off_ck_v_a$tag = $&ckoff"
  echo "ckrcv_off_ckb_v_a$tag = $&ckboff"
  echo "ckrcv_off_current_ua_a$tag = $&ioff"
end
echo run_done
.endc
.end
