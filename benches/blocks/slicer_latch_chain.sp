slicer_latch_chain: rx_dslicer, cml_latch, rx_c2c and rx_demux on a 12 Gb/s stream
.include header.spice
.include cells.spice
.param per=166.67p rsrc=300 vcm={vdd-0.12} phase=125p

vdd vdd 0 {vdd}
vmslicer vdd sl_vdd 0
vmlatch vdd la_vdd 0
vmc2c vdd cc_vdd 0
ven en 0 {vdd}

* 20 uA references through a PMOS mirror, as the bias cell would feed them
iref ref 0 20u
Nref ref ref vdd vdd pmos_lvt l=20n nfin=8
Nib_slicer ib_slicer ref vdd vdd pmos_lvt l=20n nfin=8
Nib_latch ib_latch ref vdd vdd pmos_lvt l=20n nfin=8
Nib_h1 h1_diode ref vdd vdd pmos_lvt l=20n nfin=8
Nh1_diode h1_diode h1_diode 0 0 nmos_lvt l=20n nfin=4

* 6 GHz slicer clocks through two CMOS inverters each
vck ck_src 0 pulse(0 {vdd} 0 15p 15p {per/2-15p} {per})
vckb ckb_src 0 pulse({vdd} 0 0 15p 15p {per/2-15p} {per})
Nck1p ck1 ck_src vdd vdd pmos_lvt l=20n nfin=6
Nck1n ck1 ck_src 0 0 nmos_lvt l=20n nfin=4
Nck2p clkb ck1 vdd vdd pmos_lvt l=20n nfin=18
Nck2n clkb ck1 0 0 nmos_lvt l=20n nfin=12
Nckb1p ckb1 ckb_src vdd vdd pmos_lvt l=20n nfin=6
Nckb1n ckb1 ckb_src 0 0 nmos_lvt l=20n nfin=4
Nckb2p clk ckb1 vdd vdd pmos_lvt l=20n nfin=18
Nckb2n clk ckb1 0 0 nmos_lvt l=20n nfin=12
Cw_clk clk 0 {wire_cap}
Cw_clkb clkb 0 {wire_cap}

* demux clocks: 3 GHz edges a phase after the slicer's rising clk edges, 1.5 GHz edges 20 ps after
* the 3 GHz falling edges
vd3 d3_src 0 pulse(0 {vdd} {per/2+phase-12p} 20p 20p {per-20p} {2*per})
vd3b d3b_src 0 pulse({vdd} 0 {per/2+phase-12p} 20p 20p {per-20p} {2*per})
vd15 d15_src 0 pulse(0 {vdd} {1.5*per+phase+8p} 20p 20p {2*per-20p} {4*per})
vd15b d15b_src 0 pulse({vdd} 0 {1.5*per+phase+8p} 20p 20p {2*per-20p} {4*per})
Na1p a1 d3_src vdd vdd pmos_lvt l=20n nfin=3
Na1n a1 d3_src 0 0 nmos_lvt l=20n nfin=2
Na2p ck3 a1 vdd vdd pmos_lvt l=20n nfin=6
Na2n ck3 a1 0 0 nmos_lvt l=20n nfin=4
Nb1p b1 d3b_src vdd vdd pmos_lvt l=20n nfin=3
Nb1n b1 d3b_src 0 0 nmos_lvt l=20n nfin=2
Nb2p ck3b b1 vdd vdd pmos_lvt l=20n nfin=6
Nb2n ck3b b1 0 0 nmos_lvt l=20n nfin=4
Nc1p c1 d15_src vdd vdd pmos_lvt l=20n nfin=3
Nc1n c1 d15_src 0 0 nmos_lvt l=20n nfin=2
Nc2p ck15 c1 vdd vdd pmos_lvt l=20n nfin=6
Nc2n ck15 c1 0 0 nmos_lvt l=20n nfin=4
Nd1p e1 d15b_src vdd vdd pmos_lvt l=20n nfin=3
Nd1n e1 d15b_src 0 0 nmos_lvt l=20n nfin=2
Nd2p ck15b e1 vdd vdd pmos_lvt l=20n nfin=6
Nd2n ck15b e1 0 0 nmos_lvt l=20n nfin=4
Cw_ck3 ck3 0 {wire_cap}
Cw_ck3b ck3b 0 {wire_cap}
Cw_ck15 ck15 0 {wire_cap}
Cw_ck15b ck15b 0 {wire_cap}

* summer-like 12 Gb/s source, 300 ohm a side; the even bits are centred on the rising clk edges
vcm cm 0 {vcm}
rbp cm sp 1k
rbn cm sn 1k
vdiff sp sn pwl(0 0)
rsp sp inp {rsrc}
rsn sn inn {rsrc}
Csum_p inp 0 3f
Csum_n inn 0 3f

* even path: slicer, slave latch, converter, 1:4 demux
xslicer inp inn clk clkb slp sln 0 0 0 0 0 0 ib_slicer en sl_vdd 0 rx_dslicer
vmli_p slp latch_inp 0 ac 0
vmli_n sln latch_inn 0 ac 0
vmlck clk latch_clk 0
vmlckb clkb latch_clkb 0
xlatch latch_inp latch_inn latch_clk latch_clkb lap lan ib_latch en la_vdd 0 cml_latch
vmci_p lap c2c_inp 0 ac 0
vmci_n lan c2c_inn 0 ac 0
xc2c c2c_inp c2c_inn data cc_vdd 0 rx_c2c
xfirst data ck3 ck3b late early vdd 0 rx_demux
xlate late ck15 ck15b out_a out_b vdd 0 rx_demux
xearly early ck15 ck15b out_c out_d vdd 0 rx_demux
Cw_slp slp 0 {wire_cap}
Cw_sln sln 0 {wire_cap}
Cw_lap lap 0 {wire_cap}
Cw_lan lan 0 {wire_cap}
Cw_data data 0 {wire_cap}
Cw_late late 0 {wire_cap}
Cw_early early 0 {wire_cap}

* the opposite summer's h1 pair on the slicer, one RC tap data pair on the latch
Nh1p h1_outn slp h1_tail 0 nmos_lvt l=20n nfin=8
Nh1n h1_outp sln h1_tail 0 nmos_lvt l=20n nfin=8
Nh1_tail h1_tail h1_diode 0 0 nmos_lvt l=20n nfin=20
rh1p vdd h1_outp 300
rh1n vdd h1_outn 300
Nrc_p rc_outn lap rc_tail 0 nmos_lvt l=20n nfin=4
Nrc_n rc_outp lan rc_tail 0 nmos_lvt l=20n nfin=4
rrc_tail rc_tail 0 2k
rrcp vdd rc_outp 1k
rrcn vdd rc_outn 1k

* logic loads on the 1:4 outputs
Noap oa_l out_a vdd vdd pmos_lvt l=20n nfin=2
Noan oa_l out_a 0 0 nmos_lvt l=20n nfin=1
Nobp ob_l out_b vdd vdd pmos_lvt l=20n nfin=2
Nobn ob_l out_b 0 0 nmos_lvt l=20n nfin=1
Nocp oc_l out_c vdd vdd pmos_lvt l=20n nfin=2
Nocn oc_l out_c 0 0 nmos_lvt l=20n nfin=1
Nodp od_l out_d vdd vdd pmos_lvt l=20n nfin=2
Nodn od_l out_d 0 0 nmos_lvt l=20n nfin=1

.control
let ui = 83.333e-12
let period = 166.67e-12
* 40 mV eye, the summer output eye at the slow corners
let amplitude = 20e-3
* a PRBS7 stretch, one bit per UI
compose bits values 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0
let nbits = length(bits)

* bit n holds from n * UI + 61 ps, with 20 ps edges centred on n * UI + 51 ps
let points = vector(4 * nbits)
let last = 0
let n = 0
while n < nbits
  let points[4 * n] = n * ui + 41e-12
  let points[4 * n + 1] = amplitude * (2 * last - 1)
  let points[4 * n + 2] = n * ui + 61e-12
  let points[4 * n + 3] = amplitude * (2 * bits[n] - 1)
  let last = bits[n]
  let n = n + 1
end
alter @vdiff[pwl] = points

* input capacitance per side of the latch and of the converter, differential drive, clk high
alter @vmli_p[acmag] = 0.5
alter @vmli_n[acmag] = 0.5
alter @vmli_n[acphase] = 180
ac lin 1 1e9 1e9
let latch_cin_ff = 1e15 * imag(i(vmli_p) / v(latch_inp)) / (2 * pi * 1e9)
echo "latch_cin_ff = $&latch_cin_ff"
alter @vmli_p[acmag] = 0
alter @vmli_n[acmag] = 0
alter @vmci_p[acmag] = 0.5
alter @vmci_n[acmag] = 0.5
alter @vmci_n[acphase] = 180
ac lin 1 1e9 1e9
let c2c_cin_ff = 1e15 * imag(i(vmci_p) / v(c2c_inp)) / (2 * pi * 1e9)
echo "c2c_cin_ff = $&c2c_cin_ff"
alter @vmci_p[acmag] = 0
alter @vmci_n[acmag] = 0

tran 0.5p 4.6n

* each 3 GHz edge takes the converter bit of the rising clk edge one phase (125 ps) before it;
* after rising edge k, late holds the bit of that edge and early the bit of the falling edge before
let vin = v(inp) - v(inn)
let vlatch = v(lap) - v(lan)
let errors = 0
let checked = 0
let k = 3
while k < 14
  meas tran tr when v(ck3)=0.35 rise=$&k
  let ts_late = tr - 125e-12
  let ts_early = tr - period - 125e-12
  meas tran ref_late find vin at=$&ts_late
  meas tran ref_early find vin at=$&ts_early
  let tm = tr + 100e-12
  meas tran q_late find v(late) at=$&tm
  meas tran q_early find v(early) at=$&tm
  if (q_late > 0.35) ne (ref_late > 0)
    let errors = errors + 1
  end
  if (q_early > 0.35) ne (ref_early > 0)
    let errors = errors + 1
  end
  let checked = checked + 2
  let k = k + 1
end
echo "chain_errors = $&errors"
echo "chain_bits_checked = $&checked"

* timing along the path, from the rising clk edge at the slicer pin
* Edges that do not occur within 120 ps of a clk edge belong to a repeated bit and are skipped.
let latch_delay = 0
let rise_delay = 0
let fall_delay = 0
let k = 6
while k < 22
  meas tran tck when v(clk)=0.35 rise=$&k
  let tlimit = tck + 120e-12
  meas tran tl when vlatch=0 cross=1 td=$&tck
  meas tran tr when v(data)=0.35 rise=1 td=$&tck
  meas tran tf when v(data)=0.35 fall=1 td=$&tck
  if tl < tlimit
    if tl - tck > latch_delay
      let latch_delay = tl - tck
    end
  end
  if tr < tlimit
    if tr - tck > rise_delay
      let rise_delay = tr - tck
    end
  end
  if tf < tlimit
    if tf - tck > fall_delay
      let fall_delay = tf - tck
    end
  end
  let k = k + 1
end
let latch_delay_ps = 1e12 * latch_delay
let data_rise_delay_ps = 1e12 * rise_delay
let data_fall_delay_ps = 1e12 * fall_delay
let duty_error_ps = data_rise_delay_ps - data_fall_delay_ps
echo "latch_delay_ps = $&latch_delay_ps"
echo "data_rise_delay_ps = $&data_rise_delay_ps"
echo "data_fall_delay_ps = $&data_fall_delay_ps"
echo "duty_error_ps = $&duty_error_ps"
let worst = data_rise_delay_ps
if data_fall_delay_ps > worst
  let worst = data_fall_delay_ps
end
let demux_after_data_ps = 125 - worst
echo "demux_after_data_ps = $&demux_after_data_ps"

* latch swing and currents
meas tran latch_max max vlatch from=1.5n to=4.5n
meas tran latch_min min vlatch from=1.5n to=4.5n
let latch_swing_mv = 500 * (latch_max - latch_min)
echo "latch_swing_mv = $&latch_swing_mv"
meas tran islicer avg i(vmslicer) from=1.5n to=4.5n
meas tran ilatch avg i(vmlatch) from=1.5n to=4.5n
meas tran ic2c avg i(vmc2c) from=1.5n to=4.5n
let slicer_ua = 1e6 * islicer
let latch_ua = 1e6 * ilatch
let c2c_ua = 1e6 * ic2c
echo "slicer_ua = $&slicer_ua"
echo "latch_ua = $&latch_ua"
echo "c2c_ua = $&c2c_ua"

* charge each latch clock pin takes on its rising edge
meas tran tck when v(latch_clk)=0.35 rise=10
let t1 = tck - 20e-12
let t2 = tck + 30e-12
meas tran qclk integ i(vmlck) from=$&t1 to=$&t2
meas tran tckb when v(latch_clkb)=0.35 rise=10
let t1 = tckb - 20e-12
let t2 = tckb + 30e-12
meas tran qclkb integ i(vmlckb) from=$&t1 to=$&t2
let latch_cclk_ff = 1e15 * qclk / v(vdd)[0]
let latch_cclkb_ff = 1e15 * qclkb / v(vdd)[0]
echo "latch_cclk_ff = $&latch_cclk_ff"
echo "latch_cclkb_ff = $&latch_cclkb_ff"

* slave latch with en low
alter ven dc = 0
op
let latch_off_ua = 1e6 * i(vmlatch)
echo "latch_off_ua = $&latch_off_ua"
echo run_done
.endc
.end
