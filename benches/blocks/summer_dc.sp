summer_dc: summer DC transfer from a real S2D and real RC taps, common mode over the codes, slicer headroom
.include header.spice
.include cells.spice

* supplies; the even summer has its own rail for its current
vdd vdd 0 {vdd}
vsum vsum 0 {vdd}
ven en 0 {vdd}

* bias pins fed like bias outputs: 20 uA with a real output resistance
iis vdd ibs2d 20u
ris vdd ibs2d 1meg
iie vdd ibe 20u
rie vdd ibe 1meg
iio vdd ibo 20u
rio vdd ibo 1meg
iif vdd ibf 20u
rif vdd ibf 1meg
iiw vdd ibw 20u
riw vdd ibw 1meg
ii1 vdd ibl1 20u
ri1 vdd ibl1 1meg
ii2 vdd ibl2 20u
ri2 vdd ibl2 1meg
ii3 vdd ibl3 20u
ri3 vdd ibl3 1meg

* pad drive: a 50 ohm source whose open-circuit level puts the pad at the data centre;
* vhalf moves the pad by 68 mV
.param rterm={50*res_scale}
.param vmid={vdd-0.068*(rterm+50)/rterm}
.param vhalf={0.068*(rterm+50)/rterm}
vsrc src 0 {vmid} ac 0
rsrc src pad 50
Xterm pad in vdd 0 rx_term

* vref: the clock receiver's network seen from one slice
vrs vrs 0 {vdd-0.068}
rref vrs vref {5k*res_scale}
cref vref 0 {2p*cap_scale}

* S2D at trim code 0
Xs2d in vref s2d_p s2d_n 0 0 0 0 0 0 0 ibs2d en vdd 0 rx_s2d

* clocks held in one phase: E and X track, O holds, each RC tap passes its even pair
vck0 clk0 0 0
vck180 clk180 0 {vdd}

* latch decisions into the RC taps at CML levels behind the latch load; the even pair is
* swept, its complement follows through a bench source
.param hi={vdd} lo={vdd-0.3} mid={vdd-0.15}
vde dein 0 {lo}
Ede dbin 0 vol='2*mid - v(dein)'
vdo doin 0 {lo}
vdob dobin 0 {hi}
rde dein lae_p 750
rdeb dbin lae_n 750
rdo doin lao_p 750
rdob dobin lao_n 750
vfc0 fc0 0 0
vfc1 fc1 0 0
vfc2 fc2 0 0
vfc3 fc3 0 0
vsc0 sc0 0 0
vsc1 sc1 0 0
vsc2 sc2 0 0
vsc3 sc3 0 0
Xrcf lae_p lae_n lao_p lao_n clk0 clk180 rcf_p rcf_n fc0 fc1 fc2 fc3 ibf en vdd 0 rx_rctap slow=0
Xrcs lae_p lae_n lao_p lao_n clk0 clk180 rcs_p rcs_n sc0 sc1 sc2 sc3 ibw en vdd 0 rx_rctap slow=1

* h1 inputs at CML levels behind a slicer's load
vhe hein 0 {hi}
vheb hebin 0 {lo}
rhe hein slo_p 600
rheb hebin slo_n 600
vho hoin 0 {hi}
vhob hobin 0 {lo}
rho hoin sle_p 600
rhob hobin sle_n 600

* tap and offset codes, shared by both summers
vh0 h0 0 0
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
vh4 h4 0 0
vh5 h5 0 0
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va4 a4 0 0
va5 a5 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vo0 o0 0 0
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
vo5 o5 0 0

* summers as in the slice
Xsume s2d_p s2d_n slo_p slo_n rcf_p rcf_n rcs_p rcs_n sume_p sume_n h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5
+ b0 b1 b2 b3 b4 b5 o0 o1 o2 o3 o4 o5 ibe en vsum 0 rx_summer
Xsumo s2d_p s2d_n sle_p sle_n rcf_p rcf_n rcs_p rcs_n sumo_p sumo_n h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5
+ b0 b1 b2 b3 b4 b5 o0 o1 o2 o3 o4 o5 ibo en vdd 0 rx_summer

* slicers as in the slice, trim and level at code 0
Xsle sume_p sume_n clk0 clk180 sep sen 0 0 0 0 0 0 ibl1 en vdd 0 rx_dslicer
Xslx sume_p sume_n clk0 clk180 sxp sxn 0 0 0 0 0 0 0 0 0 0 0 0 0 ibl2 en vdd 0 rx_slicer
Xslo sumo_p sumo_n clk180 clk0 sop son 0 0 0 0 0 0 ibl3 en vdd 0 rx_dslicer

* wire loads on the slice nets
Cw1 s2d_p 0 {wire_cap}
Cw2 s2d_n 0 {wire_cap}
Cw3 sume_p 0 {wire_cap}
Cw4 sume_n 0 {wire_cap}
Cw5 sumo_p 0 {wire_cap}
Cw6 sumo_n 0 {wire_cap}
Cw7 rcf_p 0 {wire_cap}
Cw8 rcf_n 0 {wire_cap}
Cw9 rcs_p 0 {wire_cap}
Cw10 rcs_n 0 {wire_cap}

* differential test current for the output pole
izp 0 sume_p dc 0 ac 0
izn 0 sume_n dc 0 ac 0

* The S2D's first operating point at -40 C needs a start near its output level.
.nodeset v(s2d_p)={vdd-0.16} v(s2d_n)={vdd-0.16}

.control
* A failed let or meas keeps the old value, so every figure is first set to a sentinel and
* checked before it is printed.
let vd = @vdd[dc]
let vmid = @vsrc[dc]
let x = vd - vmid
set vhalf = "$&x"
set vmid = "$&vmid"
set vd = "$&vd"
let x = vd - 0.3
set lov = "$&x"
let x = vd - 0.15
set vmidcml = "$&x"

* operating point at the data centre, mid codes
alter vh5 dc = $vd
alter va5 dc = $vd
alter vb5 dc = $vd
op
let x = 1000*($vd - (v(s2d_p) + v(s2d_n))/2)
echo "s2d_cm_drop_mv = $&x"
let x = 1000*($vd - (v(sume_p) + v(sume_n))/2)
echo "cm_drop_mid_mv = $&x"
let x = -1e6*i(vsum)
echo "summer_current_mid_ua = $&x"
let x = 1000*(v(rcf_p) - v(rcf_n))
echo "rc_fast_out_mv = $&x"
let x = 1000*($vd - (v(rcf_p) + v(rcf_n))/2)
echo "rc_fast_cm_drop_mv = $&x"

* small-signal gains and output pole at mid codes
alter @vsrc[acmag] = 1
ac lin 1 1e8 1e8
let x = mag(v(s2d_p) - v(s2d_n))/mag(v(in))
echo "s2d_gain = $&x"
let x = -1e30
let x = mag(v(sume_p) - v(sume_n))/mag(v(s2d_p) - v(s2d_n))
if x < -1e29
  echo "error: main gain did not run"
end
echo "main_gain = $&x"
set mg = "$&x"
alter @vsrc[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
ac dec 40 1e8 1e12
let ze = mag(v(sume_p) - v(sume_n))
let zh = ze[0]/sqrt(2)
let fe = -1
meas ac fe when ze=$&zh fall=1
if fe <= 0
  echo "error: output pole not found"
end
let x = 1e12/(2*pi*fe)
echo "tau_ps = $&x"
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* largest S2D output over the pad's +-68 mV
let x = $vmid + $vhalf
alter vsrc dc = $&x
op
let x = v(s2d_p) - v(s2d_n)
set vplus = "$&x"
let x = $vmid - $vhalf
alter vsrc dc = $&x
op
let x = v(s2d_p) - v(s2d_n)
set vminus = "$&x"
alter vsrc dc = $vmid
let x = abs($vplus)
if abs($vminus) > x
  let x = abs($vminus)
end
set lim = "$&x"
let x = 1000*$lim
echo "s2d_out_max_mv = $&x"
let x = 1000*($vplus - ($vminus))/136
echo "s2d_pad_gain = $&x"
set sg = "$&x"
let x = 1200*$lim
echo "main_range_mv = $&x"
let x = 1.2*$lim
set lim = "$&x"

* main path: pad swept to twice its swing, taps at code 0 and then at mid codes
* The fit is the best straight line (least squares, with offset) over the S2D outputs
* within 1.2 times the largest; the figure is the largest deviation from it over the fitted
* output at the end of the range. At mid codes the h1 inputs and both taps' decisions are
* held at their midpoints, so the DAC currents load the bleed as in the slice without
* adding a fixed output offset.
alter vh5 dc = 0
alter va5 dc = 0
alter vb5 dc = 0
let x = $vmid - 2*$vhalf
set p1 = "$&x"
let x = $vmid + 2*$vhalf
set p2 = "$&x"
let x = 0.025*$vhalf
set ps = "$&x"
foreach codes 0 mid
  dc vsrc $p1 $p2 $ps
  let xin = v(s2d_p) - v(s2d_n)
  let yout = v(sume_p) - v(sume_n)
  let x = 1000*vecmax(xin)
  echo "main_in_max_{$codes}_mv = $&x"
  let x = 1000*vecmin(xin)
  echo "main_in_min_{$codes}_mv = $&x"
  if vecmax(xin) < $lim
    echo "error: S2D output does not reach 1.2 times its largest (high end)"
  end
  if vecmin(xin) > -$lim
    echo "error: S2D output does not reach 1.2 times its largest (low end)"
  end
  let w = abs(xin) le $lim
  let n = mean(w)
  let sx = mean(w*xin)/n
  let sy = mean(w*yout)/n
  let sxx = mean(w*xin*xin)/n
  let sxy = mean(w*xin*yout)/n
  let slope = (sxy - sx*sy)/(sxx - sx*sx)
  let icpt = sy - slope*sx
  let x = -1e30
  let x = 100*vecmax(w*abs(yout - slope*xin - icpt))/(slope*$lim)
  if x < -1e29
    echo "error: main linearity did not run"
  end
  echo "main_lin_dev_{$codes}_pct = $&x"
  echo "main_fit_gain_{$codes} = $&slope"
  let g = deriv(yout)/deriv(xin)
  let gmax = vecmax(w*g)
  let gmin = vecmin(g + 10*(1 - w))
  let x = -1e30
  let x = gmin/gmax
  if x < -1e29
    echo "error: main end gain did not run"
  end
  echo "main_end_gain_ratio_{$codes} = $&x"
  alter vh5 dc = $vd
  alter va5 dc = $vd
  alter vb5 dc = $vd
  alter vheb dc = $vd
  alter vde dc = $vmidcml
end
alter vsrc dc = $vmid
alter vh5 dc = 0
alter va5 dc = 0
alter vb5 dc = 0
alter vheb dc = $lov
alter vde dc = $lov

* RC pairs: each tap's even decision swept through the tap's whole output range at one
* summer DAC code at a time, main inputs at the data centre; RC1 is on the fast tap, RC2
* on the slow one, and the pad figure divides the reach by the front end's gain
foreach code 63 16 4
  let cv = $code
  let bit0 = $vd*(cv - 2*floor(cv/2))
  let bit1 = $vd*(floor(cv/2) - 2*floor(cv/4))
  let bit2 = $vd*(floor(cv/4) - 2*floor(cv/8))
  let bit3 = $vd*(floor(cv/8) - 2*floor(cv/16))
  let bit4 = $vd*(floor(cv/16) - 2*floor(cv/32))
  let bit5 = $vd*floor(cv/32)
  alter va0 dc = $&bit0
  alter va1 dc = $&bit1
  alter va2 dc = $&bit2
  alter va3 dc = $&bit3
  alter va4 dc = $&bit4
  alter va5 dc = $&bit5
  dc vde $lov $vd 0.005
  let xin = v(rcf_p) - v(rcf_n)
  let yout = v(sume_p) - v(sume_n)
  let sx = mean(xin)
  let sy = mean(yout)
  let sxx = mean(xin*xin)
  let sxy = mean(xin*yout)
  let slope = (sxy - sx*sy)/(sxx - sx*sx)
  let icpt = sy - slope*sx
  let span = (vecmax(xin) - vecmin(xin))/2
  let x = -1e30
  let x = 100*vecmax(abs(yout - slope*xin - icpt))/abs(slope*span)
  if x < -1e29
    echo "error: rc1 linearity did not run"
  end
  echo "rc1_lin_dev_c{$code}_pct = $&x"
  let x = 1000*span
  echo "rc1_in_range_mv = $&x"
  let x = -1e30
  let x = 1000*(vecmax(yout) - vecmin(yout))/2
  if x < -1e29
    echo "error: rc1 reach did not run"
  end
  echo "rc1_reach_c{$code}_mv = $&x"
  let x = x/($mg*$sg)
  echo "rc1_reach_c{$code}_pad_mv = $&x"
  alter va0 dc = 0
  alter va1 dc = 0
  alter va2 dc = 0
  alter va3 dc = 0
  alter va4 dc = 0
  alter va5 dc = 0
end

foreach code 63 16 4
  let cv = $code
  let bit0 = $vd*(cv - 2*floor(cv/2))
  let bit1 = $vd*(floor(cv/2) - 2*floor(cv/4))
  let bit2 = $vd*(floor(cv/4) - 2*floor(cv/8))
  let bit3 = $vd*(floor(cv/8) - 2*floor(cv/16))
  let bit4 = $vd*(floor(cv/16) - 2*floor(cv/32))
  let bit5 = $vd*floor(cv/32)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  dc vde $lov $vd 0.005
  let xin = v(rcs_p) - v(rcs_n)
  let yout = v(sume_p) - v(sume_n)
  let sx = mean(xin)
  let sy = mean(yout)
  let sxx = mean(xin*xin)
  let sxy = mean(xin*yout)
  let slope = (sxy - sx*sy)/(sxx - sx*sx)
  let icpt = sy - slope*sx
  let span = (vecmax(xin) - vecmin(xin))/2
  let x = -1e30
  let x = 100*vecmax(abs(yout - slope*xin - icpt))/abs(slope*span)
  if x < -1e29
    echo "error: rc2 linearity did not run"
  end
  echo "rc2_lin_dev_c{$code}_pct = $&x"
  let x = 1000*span
  echo "rc2_in_range_mv = $&x"
  let x = -1e30
  let x = 1000*(vecmax(yout) - vecmin(yout))/2
  if x < -1e29
    echo "error: rc2 reach did not run"
  end
  echo "rc2_reach_c{$code}_mv = $&x"
  let x = x/($mg*$sg)
  echo "rc2_reach_c{$code}_pad_mv = $&x"
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb4 dc = 0
  alter vb5 dc = 0
end
alter vde dc = $lov

* common mode over tap and offset codes, main inputs at the data centre
* Each set is h, g1, g2 and the raw offset code (32 to 63 are -32 to -1).
setplot const
compose hs values 0 63 0 0 63 63 63 0 0 32 63
compose as values 0 0 63 0 63 63 63 0 0 32 63
compose bs values 0 0 0 63 63 63 63 0 0 32 63
compose os values 0 0 0 0 0 31 32 31 32 0 63
let cms = vector(11) - 1e30
let marge = vector(11) - 1e30
let margx = vector(11) - 1e30
let vdse = vector(11) - 1e30
let vsate = vector(11) - 1e30
foreach j 0 1 2 3 4 5 6 7 8 9 10
  foreach pair h a b o
    let cv = const.{$pair}s[$j]
    let bit0 = $vd*(cv - 2*floor(cv/2))
    let bit1 = $vd*(floor(cv/2) - 2*floor(cv/4))
    let bit2 = $vd*(floor(cv/4) - 2*floor(cv/8))
    let bit3 = $vd*(floor(cv/8) - 2*floor(cv/16))
    let bit4 = $vd*(floor(cv/16) - 2*floor(cv/32))
    let bit5 = $vd*floor(cv/32)
    alter v{$pair}0 dc = $&bit0
    alter v{$pair}1 dc = $&bit1
    alter v{$pair}2 dc = $&bit2
    alter v{$pair}3 dc = $&bit3
    alter v{$pair}4 dc = $&bit4
    alter v{$pair}5 dc = $&bit5
  end
  op
  let const.cms[$j] = 1000*($vd - (v(sume_p) + v(sume_n))/2)
  let const.vdse[$j] = 1000*v(xsle.tail)
  let const.vsate[$j] = 1000*@n.xsle.ntail[vdssat]
  let const.marge[$j] = 1000*(v(xsle.tail) - @n.xsle.ntail[vdssat])
  let const.margx[$j] = 1000*(v(xslx.tail_a) - @n.xslx.nbase_a[vdssat])
end
setplot const
if vecmin(cms) < -1e29
  echo "error: a common-mode point did not run"
end
if vecmin(margx) < -1e29
  echo "error: a slicer headroom point did not run"
end
if vecmin(marge) < -1e29
  echo "error: a slicer headroom point did not run"
end
let x = vecmax(cms) - vecmin(cms)
echo "cm_spread_mv = $&x"
let x = vecmin(cms)
echo "cm_drop_min_mv = $&x"
let x = vecmax(cms)
echo "cm_drop_max_mv = $&x"
let x = vecmin(marge)
echo "slicer_e_tail_margin_mv = $&x"
let x = vecmin(margx)
echo "slicer_x_tail_margin_mv = $&x"
let x = vecmin(vdse)
echo "slicer_e_tail_vds_mv = $&x"
let x = vecmax(vsate)
echo "slicer_e_tail_vdsat_mv = $&x"
foreach j 0 1 2 3 4 5 6 7 8 9 10
  let x = cms[$j]
  echo "cm_drop_set{$j}_mv = $&x"
end

echo run_done
.endc
.end
