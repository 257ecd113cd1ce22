rx_s2d block bench: gain, bandwidth, output common mode, trim, current
.include header.spice
.include cells.spice

* supplies, the S2D on its own rail
vsup vdd 0 {vdd}
vs2d vdds2d 0 {vdd}

* pad drive: a 50 ohm source whose open-circuit level puts the pad at the data centre,
* plus a step source for the transient with 20 ps edges (pad swing 136 mV)
.param rterm={50*res_scale}
.param vmid={vdd-0.068*(rterm+50)/rterm}
.param vhalf={0.068*(rterm+50)/rterm}
vsrc srcm 0 {vmid} ac 1
etrimp src0 srcm dtrim 0 {-0.5*(rterm+50)/rterm}
vstep src src0 pwl(0 0 0.5n 0 0.52n {-vhalf} 1.5n {-vhalf} 1.52n {vhalf} 2.5n {vhalf} 2.52n {-vhalf})
rsrc src pad 50
Xterm pad inw vdd 0 rx_term
vamin inw in 0

* vref: the clock receiver's network seen from one slice (10 k || 10 k into 2 pF)
vrc vrc 0 {vdd-0.068}
etrimr vrs vrc dtrim 0 0.5
rref vrs vref {5k*res_scale}

* differential trim drive, half on vref and half on the pad
* The null is found with the gates moved symmetrically about the data centre, because
* moving vref alone by up to 100 mV drags the pair's common mode along with the code
* and bends the steps near the ends of the range.
vtrim dtrim 0 0
vhalfsense halfsense 0 {vhalf}
cref vref 0 {2p*cap_scale}

* controls, CMOS levels
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vcal cal 0 0
.param en_end=1
ven en 0 pwl(0 {vdd} 3.3n {vdd} 3.32n {vdd*en_end})

* bias pin fed like a bias output: 20 uA with a real output resistance
iib vdd ib 20u
rib vdd ib 1meg

Xs2d in vref outp outn t0 t1 t2 t3 t4 t5 cal ib en vdds2d 0 rx_s2d

* load: the even and odd summers' main pairs, each summer output on a slicer-sized load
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

* differential test current for the output resistance
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0 180

.option method=gear

.control
set noaskquit

* operating point
op
let vddv = v(vdd)
let vinv = v(in)
let cm = vddv - (v(outp) + v(outn))/2
let isup = -i(vs2d)*1e3
let vod0 = (v(outp) - v(outn))*1e3
let vib = v(ib)
echo "s2d_out_cm_drop_v = $&cm"
echo "s2d_current_ma = $&isup"
echo "s2d_in_v = $&vinv"
echo "s2d_ib_v = $&vib"
echo "s2d_vod_code0_mv = $&vod0"
set vddv = "$&vddv"
set vinv = "$&vinv"
let vmidv = v(srcm)
let vhalfv = v(halfsense)
let swlo = vmidv - vhalfv
let swhi = vmidv + vhalfv
set swlo = "$&swlo"
set swhi = "$&swhi"

* small-signal gain, bandwidth and input capacitance
ac dec 40 1e8 1e11
let gain = mag((v(outp) - v(outn))/v(in))
let yin = i(vamin)/v(in)
let cin = imag(yin)/(2*pi*frequency)
meas ac gain_lf find gain at=1e8
let g3db = gain_lf/sqrt(2)
meas ac bw_hz when gain=g3db fall=1
meas ac cin_f find cin at=1e9
let cin_ff = cin_f*1e15
let bw_ghz = bw_hz/1e9
echo "s2d_gain = $&gain_lf"
echo "s2d_bw_ghz = $&bw_ghz"
echo "s2d_cin_ff = $&cin_ff"
meas ac gain6 find gain at=6e9
echo "s2d_gain_6g = $&gain6"
rusage time

* DC transfer over the pad's data swing at code 0
dc vsrc $swlo $swhi 1m
let vod = v(outp) - v(outn)
let vid = v(in) - v(vref)
let slope = deriv(vod)/deriv(vid)
let g0 = -99
meas dc g0 find slope when vid=0
if g0 eq -99
  echo "error: no centre crossing in the swing sweep"
end
let nlast = length(vod) - 1
set nlast = "$&nlast"
let gain_ends = (vod[$nlast] - vod[0])/(vid[$nlast] - vid[0])
let line = vod[0] + gain_ends*(vid - vid[0])
let vod_max = vecmax(abs(vod))*1e3
let line_dev = vecmax(abs(vod - line))*1e3/vod_max*100
let compression = (1 - gain_ends/g0)*100
let vid_lo = vid[0]*1e3
let vid_hi = vid[$nlast]*1e3
echo "s2d_swing_in_low_mv = $&vid_lo"
echo "s2d_swing_in_high_mv = $&vid_hi"
echo "s2d_swing_vod_max_mv = $&vod_max"
echo "s2d_swing_gain = $&gain_ends"
echo "s2d_swing_compression_pct = $&compression"
echo "s2d_swing_line_dev_pct = $&line_dev"

* output resistance, per side, differential drive
alter vsrc acmag = 0
alter iop acmag = 1
alter ion acmag = 1
ac lin 1 1e8 1e8
let rout = mag(v(outp) - v(outn))/2
echo "s2d_rout_ohm = $&rout"
alter vsrc acmag = 1
alter iop acmag = 0
alter ion acmag = 0

* trim: the differential input that nulls the output, per code
* trim(code) = vref - in at the null, so a positive code acts like a higher input

* code -32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vddv
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code -32"
end
let trim = vnull*1e3
set trim_m32 = "$&trim"
echo "s2d_trim_m32_mv = $&trim"

* code -31
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $vddv
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code -31"
end
let trim = vnull*1e3
set trim_m31 = "$&trim"
echo "s2d_trim_m31_mv = $&trim"

* code -17
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vt5 dc = $vddv
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code -17"
end
let trim = vnull*1e3
set trim_m17 = "$&trim"
echo "s2d_trim_m17_mv = $&trim"

* code -16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vt5 dc = $vddv
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code -16"
end
let trim = vnull*1e3
set trim_m16 = "$&trim"
echo "s2d_trim_m16_mv = $&trim"

* code -1
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vt5 dc = $vddv
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code -1"
end
let trim = vnull*1e3
set trim_m1 = "$&trim"
echo "s2d_trim_m1_mv = $&trim"

* code 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 0"
end
let trim = vnull*1e3
set trim_p0 = "$&trim"
echo "s2d_trim_p0_mv = $&trim"

* code 1
alter vt0 dc = $vddv
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 1"
end
let trim = vnull*1e3
set trim_p1 = "$&trim"
echo "s2d_trim_p1_mv = $&trim"

* code 15
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = 0
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 15"
end
let trim = vnull*1e3
set trim_p15 = "$&trim"
echo "s2d_trim_p15_mv = $&trim"

* code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $vddv
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 16"
end
let trim = vnull*1e3
set trim_p16 = "$&trim"
echo "s2d_trim_p16_mv = $&trim"

* code 30
alter vt0 dc = 0
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 30"
end
let trim = vnull*1e3
set trim_p30 = "$&trim"
echo "s2d_trim_p30_mv = $&trim"

* code 31
alter vt0 dc = $vddv
alter vt1 dc = $vddv
alter vt2 dc = $vddv
alter vt3 dc = $vddv
alter vt4 dc = $vddv
alter vt5 dc = 0
dc vtrim -0.24 0.24 2m
let vod = v(outp) - v(outn)
let dvin = v(vref) - v(in)
let vnull = -99
meas dc vnull find dvin when vod=0
if vnull eq -99
  echo "error: trim null not found for code 31"
end
let trim = vnull*1e3
set trim_p31 = "$&trim"
echo "s2d_trim_p31_mv = $&trim"

alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let step = ($trim_p31 - $trim_m32)/63
let dnl_sign = ($trim_p0 - $trim_m1)/step - 1
let dnl_16 = ($trim_p16 - $trim_p15)/step - 1
let dnl_m16 = ($trim_m16 - $trim_m17)/step - 1
let dnl_1 = ($trim_p1 - $trim_p0)/step - 1
echo "s2d_trim_step_mv = $&step"
echo "s2d_trim_dnl_sign_lsb = $&dnl_sign"
echo "s2d_trim_dnl_16_lsb = $&dnl_16"
echo "s2d_trim_dnl_m16_lsb = $&dnl_m16"
echo "s2d_trim_dnl_1_lsb = $&dnl_1"
rusage time

* large-signal step: pad low, then high, then low
alterparam en_end=0
reset
tran 0.5p 4.5n 0 1p
let vod = v(outp) - v(outn)
let vin = v(in)
meas tran vod_lo avg vod from=1.3n to=1.5n
meas tran vod_hi avg vod from=2.3n to=2.5n
meas tran vin_lo avg vin from=1.3n to=1.5n
meas tran vin_hi avg vin from=2.3n to=2.5n
let v10 = vod_lo + 0.1*(vod_hi - vod_lo)
let v90 = vod_lo + 0.9*(vod_hi - vod_lo)
meas tran t10 when vod=v10 rise=1 from=1.5n
meas tran t90 when vod=v90 rise=1 from=1.5n
meas tran tin10 when vin=vin_lo+0.1*(vin_hi-vin_lo) rise=1 from=1.5n
meas tran tin90 when vin=vin_lo+0.9*(vin_hi-vin_lo) rise=1 from=1.5n
let trise = (t90 - t10)*1e12
let tin_rise = (tin90 - tin10)*1e12
let lsgain = (vod_hi - vod_lo)/(vin_hi - vin_lo)
let swing = (vod_hi - vod_lo)*1e3
meas tran t50in when vin=(vin_lo+vin_hi)/2 rise=1 from=1.5n
meas tran t50out when vod=(vod_lo+vod_hi)/2 rise=1 from=1.5n
let delay = (t50out - t50in)*1e12
echo "s2d_step_swing_mv = $&swing"
echo "s2d_step_gain = $&lsgain"
echo "s2d_step_rise_ps = $&trise"
echo "s2d_step_in_rise_ps = $&tin_rise"
echo "s2d_step_delay_ps = $&delay"

* en low from 3.3 ns: tails off, outputs at vdd
meas tran ioff avg i(vs2d) from=4.3n to=4.5n
meas tran vop_off avg v(outp) from=4.3n to=4.5n
meas tran von_off avg v(outn) from=4.3n to=4.5n
let isup_off = -ioff*1e6
let cm_off = $vddv - (vop_off + von_off)/2
echo "s2d_off_current_ua = $&isup_off"
echo "s2d_off_cm_drop_v = $&cm_off"
rusage time
echo run_done
.endc
.end
