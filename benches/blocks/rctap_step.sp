rctap_step: RC tap step response, pulse timing and phase duty against the pole code
.include header.spice
.include cells.spice

.param ui=83.333p per={2*ui} edge=15p cml=0.3
.param hi={vdd} lo={vdd-cml}

.subckt bench_inv a y vdd vss params: wn=2 wp=3
Np y a vdd vdd pmos_lvt l=20n nfin={wp}
Nn y a vss vss nmos_lvt l=20n nfin={wn}
.ends bench_inv

* supplies and bias
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}
ven enin 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 2n)
ren enin en 1k
iref pref 0 20u
Npref pref pref vdd vdd pmos_lvt l=20n nfin=4
Npf ibf pref vdd vdd pmos_lvt l=20n nfin=4
Nps ibs pref vdd vdd pmos_lvt l=20n nfin=4
Npe ibe pref vdd vdd pmos_lvt l=20n nfin=4
Npo ibo pref vdd vdd pmos_lvt l=20n nfin=4

* half-rate clocks through CMOS inverters: clk is clk0 (high from 0 to ui), clkb is clk180
vck0 ck0in 0 pulse({vdd} 0 {ui-edge/2} {edge} {edge} {ui-edge} {per})
vck1 ck1in 0 pulse(0 {vdd} {ui-edge/2} {edge} {edge} {ui-edge} {per})
Xi0 ck0in ck0m vdd 0 bench_inv wn=2 wp=3
Xi1 ck0m clk vdd 0 bench_inv wn=6 wp=9
Xi2 ck1in ck1m vdd 0 bench_inv wn=2 wp=3
Xi3 ck1m clkb vdd 0 bench_inv wn=6 wp=9
Cwck clk 0 1f
Cwckb clkb 0 1f

* decisions from the latches: CML levels behind the latch load, 20 ps edges
vep epin 0 pwl(0 {lo} 1n {lo})
venn ennin 0 pwl(0 {hi} 1n {hi})
vop opin 0 pwl(0 {lo} 1n {lo})
vonn onnin 0 pwl(0 {hi} 1n {hi})
rep epin ep 750
renn ennin enn 750
rop opin op 750
ronn onnin onn 750

* pole codes, one bus a range
vf0 f0in 0 0
vf1 f1in 0 0
vf2 f2in 0 0
vf3 f3in 0 0
vs0 s0in 0 0
vs1 s1in 0 0
vs2 s2in 0 0
vs3 s3in 0 0
rf0 f0in f0 1k
rf1 f1in f1 1k
rf2 f2in f2 1k
rf3 f3in f3 1k
rs0 s0in s0 1k
rs1 s1in s1 1k
rs2 s2in s2 1k
rs3 s3in s3 1k

* taps under test; four pins of the fast tap go through ammeters for the input capacitance
vmep ep epf 0 ac 0
vmonn onn onnf 0 ac 0
vmck clk clkf 0 ac 0
vmckb clkb clkbf 0 ac 0
Xfast epf enn op onnf clkf clkbf fp fn f0 f1 f2 f3 ibf en vddf 0 rx_rctap slow=0
Xslow ep enn op onn clk clkb sp sn s0 s1 s2 s3 ibs en vdds 0 rx_rctap slow=1
Cwfp fp 0 1f
Cwfn fn 0 1f
Cwsp sp 0 1f
Cwsn sn 0 1f

* loads: even and odd summers as in the lane, fast tap on r1, slow tap on r2, mid codes
vcm scm 0 {vdd-0.15}
vhh shh 0 {vdd}
vhl shl 0 {vdd-cml}
vone one 0 {vdd}
Xeven scm scm shh shl fp fn sp sn evp evn 0 0 0 0 0 one 0 0 0 0 0 one 0 0 0 0 0 one 0 0 0 0 0 0 ibe en vdd 0 rx_summer
Xodd scm scm shl shh fp fn sp sn odp odn 0 0 0 0 0 one 0 0 0 0 0 one 0 0 0 0 0 one 0 0 0 0 0 0 ibo en vdd 0 rx_summer

.control
let vd = @vdd[dc]
let hi = vd
let lo = vd - 0.3
let ui = 83.333e-12
let per = 2*ui
let dedge = 20e-12
let lag = 25e-12

* static levels: all ones, then all zeros
alter @vep[pwl] = [ 0 $&hi 1e-9 $&hi ]
alter @venn[pwl] = [ 0 $&lo 1e-9 $&lo ]
alter @vop[pwl] = [ 0 $&hi 1e-9 $&hi ]
alter @vonn[pwl] = [ 0 $&lo 1e-9 $&lo ]
op
let plusf = v(fp) - v(fn)
let pluss = v(sp) - v(sn)
let cmf = 1000*(vd - (v(fp) + v(fn))/2)
let cms = 1000*(vd - (v(sp) + v(sn))/2)
let itap = -1e6*i(vddf)
set fplus = "$&plusf"
set splus = "$&pluss"
echo "cm_drop_fast_mv = $&cmf"
echo "cm_drop_slow_mv = $&cms"
echo "tail_current_ua = $&itap"
let x = v(ibf)
echo "ib_pin_v = $&x"
alter @vep[pwl] = [ 0 $&lo 1e-9 $&lo ]
alter @venn[pwl] = [ 0 $&hi 1e-9 $&hi ]
alter @vop[pwl] = [ 0 $&lo 1e-9 $&lo ]
alter @vonn[pwl] = [ 0 $&hi 1e-9 $&hi ]
op
let minusf = v(fp) - v(fn)
let minuss = v(sp) - v(sn)
set fminus = "$&minusf"
set sminus = "$&minuss"
let ampf = 1000*($fplus)
let amps = 1000*($splus)
let ampfm = 1000*($fminus)
let ampsm = 1000*($sminus)
echo "amp_fast_mv = $&ampf"
echo "amp_fast_minus_mv = $&ampfm"
echo "amp_slow_mv = $&amps"
echo "amp_slow_minus_mv = $&ampsm"

* input capacitance at 1 GHz with clk high and all decisions 0: onn drives the conducting
* device of the odd pair, ep a device of the idle even pair
alter @vmep[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmep))/(2*pi*1e9)
echo "cin_data_off_ff = $&x"
alter @vmep[acmag] = 0
alter @vmonn[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmonn))/(2*pi*1e9)
echo "cin_data_on_ff = $&x"
alter @vmonn[acmag] = 0
alter @vmck[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmck))/(2*pi*1e9)
echo "cin_clk_high_ff = $&x"
alter @vmck[acmag] = 0
alter @vmckb[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmckb))/(2*pi*1e9)
echo "cin_clk_low_ff = $&x"
alter @vmckb[acmag] = 0

* step: both phases switch from a run of zeros to a run of ones
* Even decisions change 25 ps after the clk rising edge, odd ones 25 ps after clkb's.
setplot const
let te = 2*per + lag - dedge/2
let to = 2*per + ui + lag - dedge/2
let te2 = te + dedge
let to2 = to + dedge
alter @vep[pwl] = [ 0 $&lo $&te $&lo $&te2 $&hi 1e-6 $&hi ]
alter @venn[pwl] = [ 0 $&hi $&te $&hi $&te2 $&lo 1e-6 $&lo ]
alter @vop[pwl] = [ 0 $&lo $&to $&lo $&to2 $&hi 1e-6 $&hi ]
alter @vonn[pwl] = [ 0 $&hi $&to $&hi $&to2 $&lo 1e-6 $&lo ]
let start = 2*per + ui
let lf20 = ($fminus) + 0.2*($fplus - ($fminus))
let lf50 = ($fminus) + 0.5*($fplus - ($fminus))
let lf80 = ($fminus) + 0.8*($fplus - ($fminus))
let ls20 = ($sminus) + 0.2*($splus - ($sminus))
let ls50 = ($sminus) + 0.5*($splus - ($sminus))
let ls80 = ($sminus) + 0.8*($splus - ($sminus))
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let bit0 = vd*(c - 2*floor(c/2))
  let bit1 = vd*(floor(c/2) - 2*floor(c/4))
  let bit2 = vd*(floor(c/4) - 2*floor(c/8))
  let bit3 = vd*floor(c/8)
  alter vf0 dc = $&bit0
  alter vf1 dc = $&bit1
  alter vf2 dc = $&bit2
  alter vf3 dc = $&bit3
  alter vs0 dc = $&bit0
  alter vs1 dc = $&bit1
  alter vs2 dc = $&bit2
  alter vs3 dc = $&bit3
  * long enough for the slow range's 80 % point at the slow corner
  let tstop = start + 0.3e-9 + 2.2*(250e-12 + c*116.7e-12)
  tran 5p $&tstop
  let vf = v(fp) - v(fn)
  let vs = v(sp) - v(sn)
  meas tran tf20 when vf=$&lf20 rise=1
  meas tran tf50 when vf=$&lf50 rise=1
  meas tran tf80 when vf=$&lf80 rise=1
  meas tran ts20 when vs=$&ls20 rise=1
  meas tran ts50 when vs=$&ls50 rise=1
  meas tran ts80 when vs=$&ls80 rise=1
  let tauf = 1e12*(tf80 - tf20)/ln(4)
  let taus = 1e12*(ts80 - ts20)/ln(4)
  echo "tau_fast_c$code = $&tauf"
  echo "tau_slow_c$code = $&taus"
  * early over late time constant: 1 for a single pole
  let shf = ((tf50 - tf20)/ln(1.6))/((tf80 - tf50)/ln(2.5))
  let shs = ((ts50 - ts20)/ln(1.6))/((ts80 - ts50)/ln(2.5))
  echo "shape_fast_c$code = $&shf"
  echo "shape_slow_c$code = $&shs"
end

* pulse: one even decision of 1 in a run of zeros, then ones on the even phase only
* The slow tap at code 15 integrates, so its ramp shows the drive current's window.
setplot const
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vs0 dc = $&vd
alter vs1 dc = $&vd
alter vs2 dc = $&vd
alter vs3 dc = $&vd
let p1 = 10*per + lag - dedge/2
let p2 = p1 + dedge
let p3 = 11*per + lag - dedge/2
let p4 = p3 + dedge
let r1 = 16*per + lag - dedge/2
let r2 = r1 + dedge
alter @vep[pwl] = [ 0 $&lo $&p1 $&lo $&p2 $&hi $&p3 $&hi $&p4 $&lo $&r1 $&lo $&r2 $&hi 1e-6 $&hi ]
alter @venn[pwl] = [ 0 $&hi $&p1 $&hi $&p2 $&lo $&p3 $&lo $&p4 $&hi $&r1 $&hi $&r2 $&lo 1e-6 $&lo ]
alter @vop[pwl] = [ 0 $&lo 1e-6 $&lo ]
alter @vonn[pwl] = [ 0 $&hi 1e-6 $&hi ]
let tstop = 36*per
tran 5p $&tstop
let vf = v(fp) - v(fn)
let vs = v(sp) - v(sn)
let halfvd = vd/2
let tb = 10*per + ui/2
let ta = 11*per + ui/2
meas tran vbefore find vs at=$&tb
meas tran vafter find vs at=$&ta
let l10 = vbefore + 0.1*(vafter - vbefore)
let l90 = vbefore + 0.9*(vafter - vbefore)
meas tran t10 when vs=$&l10 rise=1 from=$&tb
meas tran t90 when vs=$&l90 rise=1 from=$&tb
meas tran tclkb when v(clkb)=$&halfvd rise=1 from=$&tb
meas tran tclk when v(clk)=$&halfvd rise=1 from=$&tclkb
* a linear ramp from ton to toff passes 10 % and 90 % at a tenth of its width from either end
let width = (t90 - t10)/0.8
let ton = t10 - 0.1*width
let toff = ton + width
let delay = 1e12*(ton - tclkb)
let dropd = 1e12*(toff - tclk)
let widthp = 1e12*width
let pulse = 1000*(vafter - vbefore)
echo "drive_delay_ps = $&delay"
echo "drive_end_delay_ps = $&dropd"
echo "drive_width_ps = $&widthp"
echo "pulse_step_slow_c15_mv = $&pulse"

* phase duty from the even-only run on the fast tap at code 0
let a1 = 26*per
let a2 = 36*per
meas tran fmean avg vf from=$&a1 to=$&a2
let duty = (fmean - ($fminus))/($fplus - ($fminus))
echo "even_duty = $&duty"

* tails off with en low, by a transient from the running point; a cold operating point
* with every tail open converges poorly
* The outputs settle through Rcm and the pole capacitors, about 0.5 ns at code 0, so the
* figures are taken 3 ns after en falls.
let t0 = 100e-12
let te = 15e-12
alter @ven[pulse] = [ $&vd 0 $&t0 $&te $&te 4e-9 8e-9 ]
tran 5p 3.2n
meas tran ioff find i(vddf) at=3.1e-9
meas tran voff find v(fp) at=3.1e-9
let x = -1e6*ioff
echo "current_en_low_ua = $&x"
let x = 1000*(vd - voff)
echo "out_drop_en_low_mv = $&x"
echo run_done
.endc
.end
