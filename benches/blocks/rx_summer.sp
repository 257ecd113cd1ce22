rx_summer: gains, tap DACs, offset DAC, output pole, common mode and current
.include header.spice
.include cells.spice

.param cml=0.3 vcm={vdd-0.15} s2dcm={vdd-0.17} hi={vdd} lo={vdd-cml}

* supplies and bias: one PMOS mirror output per ib pin
vdd vdd 0 {vdd}
vdde vdde 0 {vdd}
vddo vddo 0 {vdd}
ven enin 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 2n)
ren enin en 1k
iref pref 0 20u
Npref pref pref vdd vdd pmos_lvt l=20n nfin=4
Npe ibe pref vdd vdd pmos_lvt l=20n nfin=4
Npo ibo pref vdd vdd pmos_lvt l=20n nfin=4
Nps1 ibs1 pref vdd vdd pmos_lvt l=20n nfin=4
Nps2 ibs2 pref vdd vdd pmos_lvt l=20n nfin=4
Nps3 ibs3 pref vdd vdd pmos_lvt l=20n nfin=4

* main inputs at the S2D's output common mode, behind its load resistance
vip ipin 0 dc {s2dcm} pulse({s2dcm} {s2dcm} 0 10p 10p 1n 2n)
vin inin 0 dc {s2dcm} pulse({s2dcm} {s2dcm} 0 10p 10p 1n 2n)
rip ipin ip 700
rin inin in 700

* h1 and RC inputs: two sources each, averaged by resistors to give three levels for the
* main-gain and capacitance checks; the pair of resistors is the source's own impedance,
* 600 ohm for a slicer output and 2 kohm for an RC tap output.
vhpa hpa 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
vhpb hpb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
vhna hna 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
vhnb hnb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
rhpa hpa hp 1.2k
rhpb hpb hp 1.2k
rhna hna hn 1.2k
rhnb hnb hn 1.2k
v1pa r1pa 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v1pb r1pb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v1na r1na 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v1nb r1nb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
r1pa r1pa r1p 4k
r1pb r1pb r1p 4k
r1na r1na r1n 4k
r1nb r1nb r1n 4k
v2pa r2pa 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v2pb r2pb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v2na r2na 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
v2nb r2nb 0 dc {vcm} pulse({vcm} {vcm} 0 10p 10p 1n 2n)
r2pa r2pa r2p 4k
r2pb r2pb r2p 4k
r2na r2na r2n 4k
r2nb r2nb r2n 4k

* codes, static CMOS levels, mid codes at first
vh0 h0 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vh1 h1 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vh2 h2 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vh3 h3 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vh4 h4 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vh5 h5 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 2n)
va0 a0 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
va1 a1 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
va2 a2 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
va3 a3 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
va4 a4 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
va5 a5 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 2n)
vb0 b0 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vb1 b1 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vb2 b2 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vb3 b3 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vb4 b4 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vb5 b5 0 dc {vdd} pulse({vdd} {vdd} 0 10p 10p 1n 2n)
vo0 o0 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vo1 o1 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vo2 o2 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vo3 o3 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vo4 o4 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)
vo5 o5 0 dc 0 pulse(0 0 0 10p 10p 1n 2n)

* even summer under test; ammeters on one pin of each input pair for the input capacitance
vmi ip ipx 0 ac 0
vmh hp hpx 0 ac 0
vm1 r1p r1px 0 ac 0
vm2 r2p r2px 0 ac 0
Xeven ipx in hpx hn r1px r1n r2px r2n ep en_ h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ o0 o1 o2 o3 o4 o5 ibe en vdde 0 rx_summer
* odd summer on the same inputs, one slicer load
Xodd ip in hp hn r1p r1n r2p r2n op on h0 h1 h2 h3 h4 h5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ o0 o1 o2 o3 o4 o5 ibo en vddo 0 rx_summer

* loads: data and error slicers on the even summer, data slicer on the odd one, tracking
vck ck 0 0
vckb ckb 0 {vdd}
Xsle ep en_ ck ckb sep sen 0 0 0 0 0 0 ibs1 en vdd 0 rx_dslicer
Xslx ep en_ ck ckb sxp sxn 0 0 0 0 0 0 0 0 0 0 0 0 0 ibs2 en vdd 0 rx_slicer
Xslo op on ck ckb sop son 0 0 0 0 0 0 ibs3 en vdd 0 rx_dslicer
Cwep ep 0 1f
Cwen en_ 0 1f
Cwop op 0 1f
Cwon on 0 1f

* differential current probe for the output pole
ize 0 ep dc 0 ac 0
izn 0 en_ dc 0 ac 0
izo 0 op dc 0 ac 0
izon 0 on dc 0 ac 0

.control
let vd = @vdd[dc]
let vc = vd - 0.15
let vs = vd - 0.17
let hiv = vd
let lov = vd - 0.3

* operating point at mid codes, inputs balanced
op
let x = 1000*(vd - (v(ep) + v(en_))/2)
echo "cm_drop_even_mv = $&x"
let x = 1000*(vd - (v(op) + v(on))/2)
echo "cm_drop_odd_mv = $&x"
let x = -1e6*i(vdde)
echo "current_ua = $&x"
let x = v(xeven.tm)
echo "tail_main_v = $&x"
let x = v(xeven.th)
echo "tail_h1_v = $&x"
let x = v(xeven.t1)
echo "tail_rc1_v = $&x"
let x = v(ibe)
echo "ib_pin_v = $&x"

* output pole from the differential output impedance
alter @ize[acmag] = 0.5
alter @izn[acmag] = 0.5
alter @izn[acphase] = 180
alter @izo[acmag] = 0.5
alter @izon[acmag] = 0.5
alter @izon[acphase] = 180
ac dec 40 1e8 1e12
let ze = mag(v(ep) - v(en_))
let zo = mag(v(op) - v(on))
let zep = ze[0]/sqrt(2)
let zop = zo[0]/sqrt(2)
meas ac fe when ze=$&zep fall=1
meas ac fo when zo=$&zop fall=1
let x = 1e12/(2*pi*fe)
echo "tau_even_ps = $&x"
let x = 1e12/(2*pi*fo)
echo "tau_odd_ps = $&x"
let x = ze[0]
echo "rout_ohm = $&x"
alter @ize[acmag] = 0
alter @izn[acmag] = 0
alter @izo[acmag] = 0
alter @izon[acmag] = 0

* input capacitance at 1 GHz: main, h1, RC1, RC2 (one pin each)
alter @vmi[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmi))/(2*pi*1e9)
echo "cin_main_ff = $&x"
alter @vmi[acmag] = 0
alter @vmh[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vmh))/(2*pi*1e9)
echo "cin_h1_ff = $&x"
alter @vmh[acmag] = 0
alter @vm1[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vm1))/(2*pi*1e9)
echo "cin_rc1_ff = $&x"
alter @vm1[acmag] = 0
alter @vm2[acmag] = 1
ac lin 1 1e9 1e9
let x = -1e15*imag(i(vm2))/(2*pi*1e9)
echo "cin_rc2_ff = $&x"
alter @vm2[acmag] = 0

* main gain against the differential input
setplot const
let mainv = vector(6)*0
let mvs = vector(6)*0
let mvs[0] = -100
let mvs[1] = -50
let mvs[2] = -10
let mvs[3] = 10
let mvs[4] = 50
let mvs[5] = 100
foreach j 0 1 2 3 4 5
  let vp = vs + mvs[$j]/2000
  let vn = vs - mvs[$j]/2000
  alter vip dc = $&vp
  alter vin dc = $&vn
  op
  let const.mainv[$j] = v(ep) - v(en_)
end
setplot const
alter vip dc = $&vs
alter vin dc = $&vs
let x = (mainv[3] - mainv[2])/0.02
echo "main_gain = $&x"
let x = (mainv[4] - mainv[1])/0.1
echo "main_gain_50mv = $&x"
let x = (mainv[5] - mainv[0])/0.2
echo "main_gain_100mv = $&x"

* RC pair at full code and the largest tap output, 30 mV differential
let full = vd
alter va0 dc = $&full
alter va1 dc = $&full
alter va2 dc = $&full
alter va3 dc = $&full
alter va4 dc = $&full
let rp = vc + 0.015
let rn = vc - 0.015
alter v1pa dc = $&rp
alter v1pb dc = $&rp
alter v1na dc = $&rn
alter v1nb dc = $&rn
op
let x = v(ep) - v(en_)
set rcplus = "$&x"
alter v1pa dc = $&rn
alter v1pb dc = $&rn
alter v1na dc = $&rp
alter v1nb dc = $&rp
op
let x = 500*(v(ep) - v(en_) - ($rcplus))
echo "rc1_out_full_30mv_mv = $&x"
alter v1pa dc = $&vc
alter v1pb dc = $&vc
alter v1na dc = $&vc
alter v1nb dc = $&vc
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = 0
alter va3 dc = 0
alter va4 dc = 0

* offset DAC sweep with the taps at code 0 and every input balanced, as in the summer
* calibration; raw codes 32 to 63 are -32 to -1
* A transient from the mid-code operating point walks the codes; a cold operating point
* with every tap tail open converges poorly.
setplot const
let edge = 10e-12
let owin = 300e-12
let tstop = 64*owin
alter @vh0[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vh1[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vh2[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vh3[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vh4[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vh5[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va0[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va1[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va2[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va3[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va4[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @va5[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb0[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb1[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb2[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb3[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb4[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vb5[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
let w = owin*1
let pk = w - edge
let perk = 2*w
alter @vo0[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let w = owin*2
let pk = w - edge
let perk = 2*w
alter @vo1[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let w = owin*4
let pk = w - edge
let perk = 2*w
alter @vo2[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let w = owin*8
let pk = w - edge
let perk = 2*w
alter @vo3[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let w = owin*16
let pk = w - edge
let perk = 2*w
alter @vo4[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let w = owin*32
let pk = w - edge
let perk = 2*w
alter @vo5[pulse] = [ 0 $&vd $&w $&edge $&edge $&pk $&perk ]
let ov = vector(64)*0
let cmzero = 0
tran 5p $&tstop
let vod = v(ep) - v(en_)
let vcmo = (v(ep) + v(en_))/2
let ts = owin - 1e-12
meas tran cmz find vcmo at=$&ts
let const.cmzero = 1000*(vd - cmz)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let ts = ($code + 1)*owin - 1e-12
  meas tran s0 find vod at=$&ts
  let const.ov[$code] = 1000*s0
end
setplot const
let rel = ov - ov[0]
let minstep = 100
let maxstep = -100
let prev = rel[32]
foreach code 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let step = rel[$code] - prev
  if step < minstep
    let minstep = step
  end
  if step > maxstep
    let maxstep = step
  end
  let prev = rel[$code]
end
let x = (rel[31] - rel[32])/63
echo "offset_lsb_mv = $&x"
echo "offset_min_step_mv = $&minstep"
echo "offset_max_step_mv = $&maxstep"
let x = rel[32]
echo "offset_range_neg_mv = $&x"
let x = rel[31]
echo "offset_range_pos_mv = $&x"
let x = ov[0]
echo "offset_at_zero_mv = $&x"
echo "cm_drop_codes0_mv = $&cmzero"
foreach code 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let x = rel[$code]
  let sc = 64 - $code
  echo "offset_mv_m$&sc = $&x"
end
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let x = rel[$code]
  echo "offset_mv_p$code = $&x"
end
alter @vo0[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vo1[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vo2[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vo3[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vo4[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]
alter @vo5[pulse] = [ 0 0 0 $&edge $&edge $&owin $&tstop ]

* tap DAC sweep: h, a and b count together, one code a window of a settling gap and six slots
* slot 0: hp high, hn low   slot 1: hp low, hn high   slots 2, 3: RC1 +d, -d   slots 4, 5: RC2 +d, -d
* Outside its own slots a pair's inputs rest at its upper level, so the open tail of a
* pair at a low code never recharges between the two slots that measure it.
setplot const
let gap = 100e-12
let slot = 50e-12
let win = gap + 6*slot
let edge = 10e-12
let dd = 0.025
let rhi = vc + dd/2
let rlo = vc - dd/2
let pw = slot - edge
let t0 = gap
let t1 = t0 + slot
let t2 = t1 + slot
let t3 = t2 + slot
let t4 = t3 + slot
let t5 = t4 + slot
alter @vhpa[pulse] = [ $&hiv $&lov $&t1 $&edge $&edge $&pw $&win ]
alter @vhpb[pulse] = [ $&hiv $&lov $&t1 $&edge $&edge $&pw $&win ]
alter @vhna[pulse] = [ $&hiv $&lov $&t0 $&edge $&edge $&pw $&win ]
alter @vhnb[pulse] = [ $&hiv $&lov $&t0 $&edge $&edge $&pw $&win ]
alter @v1pa[pulse] = [ $&rhi $&rlo $&t3 $&edge $&edge $&pw $&win ]
alter @v1pb[pulse] = [ $&rhi $&rlo $&t3 $&edge $&edge $&pw $&win ]
alter @v1na[pulse] = [ $&rhi $&rlo $&t2 $&edge $&edge $&pw $&win ]
alter @v1nb[pulse] = [ $&rhi $&rlo $&t2 $&edge $&edge $&pw $&win ]
alter @v2pa[pulse] = [ $&rhi $&rlo $&t5 $&edge $&edge $&pw $&win ]
alter @v2pb[pulse] = [ $&rhi $&rlo $&t5 $&edge $&edge $&pw $&win ]
alter @v2na[pulse] = [ $&rhi $&rlo $&t4 $&edge $&edge $&pw $&win ]
alter @v2nb[pulse] = [ $&rhi $&rlo $&t4 $&edge $&edge $&pw $&win ]
let w = win*1
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh0[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va0[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb0[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let w = win*2
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh1[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va1[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb1[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let w = win*4
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh2[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va2[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb2[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let w = win*8
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh3[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va3[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb3[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let w = win*16
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh4[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va4[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb4[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let w = win*32
let tk = w
let pk = w - edge
let perk = 2*w
alter @vh5[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @va5[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
alter @vb5[pulse] = [ 0 $&vd $&tk $&edge $&edge $&pk $&perk ]
let hv = vector(64)*0
let cmfull = 0
let g1v = vector(64)*0
let g2v = vector(64)*0
let tstop = 64*win
tran 5p $&tstop
let vod = v(ep) - v(en_)
let vcmo = (v(ep) + v(en_))/2
let ts = 63*win + gap + 3*slot - 1e-12
meas tran cmf find vcmo at=$&ts
let const.cmfull = 1000*(vd - cmf)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let ts = $code*win + gap + slot - 1e-12
  meas tran s0 find vod at=$&ts
  let ts = ts + slot
  meas tran s1 find vod at=$&ts
  let ts = ts + slot
  meas tran s2 find vod at=$&ts
  let ts = ts + slot
  meas tran s3 find vod at=$&ts
  let ts = ts + slot
  meas tran s4 find vod at=$&ts
  let ts = ts + slot
  meas tran s5 find vod at=$&ts
  let const.hv[$code] = 500*(s1 - s0)
  let const.g1v[$code] = (s2 - s3)/(2*dd)
  let const.g2v[$code] = (s4 - s5)/(2*dd)
end
setplot const
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let x = hv[$code]
  echo "h1_mv_c$code = $&x"
  let x = g1v[$code]
  echo "rc1_gain_c$code = $&x"
  let x = g2v[$code]
  echo "rc2_gain_c$code = $&x"
end
echo "cm_drop_codes63_mv = $&cmfull"
let x = hv[63]
echo "h1_full_mv = $&x"
let x = (hv[63] - hv[0])/63
echo "h1_lsb_mv = $&x"
let x = g1v[63]
echo "rc1_gain_full = $&x"
let x = (g1v[63] - g1v[0])/63
echo "rc1_gain_lsb = $&x"
let x = g2v[63]
echo "rc2_gain_full = $&x"
let x = (g2v[63] - g2v[0])/63
echo "rc2_gain_lsb = $&x"

* h1 and main steps at full h1 code and mid RC codes, offset 0
* hp and hn swing the full CML levels with 15 ps edges, then the main input steps by 50 mV.
let e15 = 15e-12
let th = 100e-12 - e15/2
let pwh = 400e-12
let perh = 2e-9
alter @vh0[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vh1[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vh2[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vh3[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vh4[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vh5[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @va0[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @va1[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @va2[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @va3[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @va4[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @va5[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb0[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb1[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb2[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb3[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb4[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vb5[pulse] = [ $&vd $&vd 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo0[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo1[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo2[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo3[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo4[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vo5[pulse] = [ 0 0 0 $&e15 $&e15 $&pwh $&perh ]
alter @vhpa[pulse] = [ $&lov $&hiv $&th $&e15 $&e15 $&pwh $&perh ]
alter @vhpb[pulse] = [ $&lov $&hiv $&th $&e15 $&e15 $&pwh $&perh ]
alter @vhna[pulse] = [ $&hiv $&lov $&th $&e15 $&e15 $&pwh $&perh ]
alter @vhnb[pulse] = [ $&hiv $&lov $&th $&e15 $&e15 $&pwh $&perh ]
alter @v1pa[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v1pb[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v1na[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v1nb[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v2pa[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v2pb[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v2na[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
alter @v2nb[pulse] = [ $&vc $&vc 0 $&e15 $&e15 $&pwh $&perh ]
let ipl = vs - 0.0125
let iph = vs + 0.0125
let tm = 300e-12 - e15/2
alter @vip[pulse] = [ $&ipl $&iph $&tm $&e15 $&e15 $&pwh $&perh ]
alter @vin[pulse] = [ $&iph $&ipl $&tm $&e15 $&e15 $&pwh $&perh ]
tran 1p 500p
let vod = v(ep) - v(en_)
let vh = v(hp) - v(hn)
let vi = v(ip) - v(in)
meas tran hbefore find vod at=95e-12
meas tran hafter find vod at=290e-12
meas tran thx when vh=0 rise=1
let l50 = hbefore + 0.5*(hafter - hbefore)
let l90 = hbefore + 0.9*(hafter - hbefore)
meas tran th50 when vod=$&l50 fall=1 from=$&thx
meas tran th90 when vod=$&l90 fall=1 from=$&thx
let x = 1e12*(th50 - thx)
echo "h1_t50_ps = $&x"
let x = 1e12*(th90 - thx)
echo "h1_t90_ps = $&x"
meas tran mafter find vod at=490e-12
meas tran tmx when vi=0 rise=1
let l50 = hafter + 0.5*(mafter - hafter)
let l90 = hafter + 0.9*(mafter - hafter)
meas tran tm50 when vod=$&l50 rise=1 from=$&tmx
meas tran tm90 when vod=$&l90 rise=1 from=$&tmx
let x = 1e12*(tm50 - tmx)
echo "main_t50_ps = $&x"
let x = 1e12*(tm90 - tmx)
echo "main_t90_ps = $&x"
let x = 20*(mafter - hafter)
echo "main_step_gain = $&x"

* tails off with en low, from the mid-code point
alter @ven[pulse] = [ $&vd 0 100e-12 $&e15 $&e15 1e-9 2e-9 ]
tran 5p 1n
meas tran ioff find i(vdde) at=1e-9
meas tran vepoff find v(ep) at=1e-9
let x = -1e6*ioff
echo "current_en_low_ua = $&x"
let x = 1000*(vd - vepoff)
echo "out_drop_en_low_mv = $&x"

echo run_done
.endc
.end
