demux_3g: rx_demux 1:4 tree at 6 Gb/s in, first stage setup and hold
.include header.spice
.include cells.spice
.param per3=333.33p

vdd vdd 0 {vdd}
vmsupply vdd dm_vdd 0

* 3 GHz and 1.5 GHz clocks through two CMOS inverters each
* The 1.5 GHz edges sit 20 ps after the 3 GHz falling edges, as the divider chain gives them.
vck3 ck3_src 0 dc 0 pulse(0 {vdd} 0 20p 20p {per3/2-20p} {per3})
vck3b ck3b_src 0 dc {vdd} pulse({vdd} 0 0 20p 20p {per3/2-20p} {per3})
vck15 ck15_src 0 dc 0 pulse(0 {vdd} {per3/2+20p} 20p 20p {per3-20p} {2*per3})
vck15b ck15b_src 0 dc {vdd} pulse({vdd} 0 {per3/2+20p} 20p 20p {per3-20p} {2*per3})
Na1p a1 ck3_src vdd vdd pmos_lvt l=20n nfin=3
Na1n a1 ck3_src 0 0 nmos_lvt l=20n nfin=2
Na2p ck3 a1 vdd vdd pmos_lvt l=20n nfin=6
Na2n ck3 a1 0 0 nmos_lvt l=20n nfin=4
Nb1p b1 ck3b_src vdd vdd pmos_lvt l=20n nfin=3
Nb1n b1 ck3b_src 0 0 nmos_lvt l=20n nfin=2
Nb2p ck3b b1 vdd vdd pmos_lvt l=20n nfin=6
Nb2n ck3b b1 0 0 nmos_lvt l=20n nfin=4
Nc1p c1 ck15_src vdd vdd pmos_lvt l=20n nfin=3
Nc1n c1 ck15_src 0 0 nmos_lvt l=20n nfin=2
Nc2p ck15 c1 vdd vdd pmos_lvt l=20n nfin=6
Nc2n ck15 c1 0 0 nmos_lvt l=20n nfin=4
Nd1p d1 ck15b_src vdd vdd pmos_lvt l=20n nfin=3
Nd1n d1 ck15b_src 0 0 nmos_lvt l=20n nfin=2
Nd2p ck15b d1 vdd vdd pmos_lvt l=20n nfin=6
Nd2n ck15b d1 0 0 nmos_lvt l=20n nfin=4
Cw_ck3 ck3 0 {wire_cap}
Cw_ck3b ck3b 0 {wire_cap}
Cw_ck15 ck15 0 {wire_cap}
Cw_ck15b ck15b 0 {wire_cap}

* 6 Gb/s data through the converter's output inverters, changing midway between the 3 GHz clock edges
* Pattern, one bit per half 3 GHz period: 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1 1 0 1 1 0 0 1 0 0
vdata data_src 0 pwl(0 0)
Ne1p e1 data_src vdd vdd pmos_lvt l=20n nfin=2
Ne1n e1 data_src 0 0 nmos_lvt l=20n nfin=1
Ne2p d_drv e1 vdd vdd pmos_lvt l=20n nfin=3
Ne2n d_drv e1 0 0 nmos_lvt l=20n nfin=2
vmd d_drv d 0
Cw_d d 0 {wire_cap}

* 1:4 tree
vmck ck3 ck3_pin 0
vmckb ck3b ck3b_pin 0
xfirst d ck3_pin ck3b_pin late early dm_vdd 0 rx_demux
xlate late ck15 ck15b out_a out_b vdd 0 rx_demux
xearly early ck15 ck15b out_c out_d vdd 0 rx_demux
Cw_late late 0 {wire_cap}
Cw_early early 0 {wire_cap}

* logic loads
Noap oa_l out_a vdd vdd pmos_lvt l=20n nfin=2
Noan oa_l out_a 0 0 nmos_lvt l=20n nfin=1
Nobp ob_l out_b vdd vdd pmos_lvt l=20n nfin=2
Nobn ob_l out_b 0 0 nmos_lvt l=20n nfin=1
Nocp oc_l out_c vdd vdd pmos_lvt l=20n nfin=2
Nocn oc_l out_c 0 0 nmos_lvt l=20n nfin=1
Nodp od_l out_d vdd vdd pmos_lvt l=20n nfin=2
Nodn od_l out_d 0 0 nmos_lvt l=20n nfin=1

.control
let half = 166.67e-12
let vh = 0.7
compose bits values 1 1 0 1 0 0 1 1 1 0 0 0 1 0 1 1 0 1 1 0 0 1 0 0
let nbits = length(bits)

* data: bit n is driven from n * half + 75 ps, edges of 15 ps
let points = vector(4 * nbits)
let last = 0
let n = 0
while n < nbits
  let points[4 * n] = n * half + 75e-12
  let points[4 * n + 1] = vh * (1 - last)
  let points[4 * n + 2] = n * half + 90e-12
  let points[4 * n + 3] = vh * (1 - bits[n])
  let last = bits[n]
  let n = n + 1
end
alter @vdata[pwl] = points
tran 1p 4.3n

* first stage: 100 ps after each rising edge, late must show d at that edge and early d at the
* falling edge before it
let errors = 0
let checked = 0
let k = 2
while k < 13
  meas tran tr when v(ck3)=0.35 rise=$&k
  meas tran tf when v(ck3)=0.35 fall=$&k
  let tf = tf - 2 * half
  meas tran d_rise find v(d) at=$&tr
  meas tran d_fall find v(d) at=$&tf
  let tm = tr + 100e-12
  meas tran q_late find v(late) at=$&tm
  meas tran q_early find v(early) at=$&tm
  if (q_late > 0.35) ne (d_rise > 0.35)
    let errors = errors + 1
  end
  if (q_early > 0.35) ne (d_fall > 0.35)
    let errors = errors + 1
  end
  let checked = checked + 2
  let k = k + 1
end
echo "first_stage_errors = $&errors"
echo "first_stage_checked = $&checked"

* second stage: the same check against the first stage's outputs at the 1.5 GHz edges
let errors = 0
let checked = 0
let k = 2
while k < 6
  meas tran tr when v(ck15)=0.35 rise=$&k
  meas tran tf when v(ck15)=0.35 fall=$&k
  let tf = tf - 4 * half
  meas tran late_rise find v(late) at=$&tr
  meas tran late_fall find v(late) at=$&tf
  meas tran early_rise find v(early) at=$&tr
  meas tran early_fall find v(early) at=$&tf
  let tm = tr + 100e-12
  meas tran qa find v(out_a) at=$&tm
  meas tran qb find v(out_b) at=$&tm
  meas tran qc find v(out_c) at=$&tm
  meas tran qd find v(out_d) at=$&tm
  if (qa > 0.35) ne (late_rise > 0.35)
    let errors = errors + 1
  end
  if (qb > 0.35) ne (late_fall > 0.35)
    let errors = errors + 1
  end
  if (qc > 0.35) ne (early_rise > 0.35)
    let errors = errors + 1
  end
  if (qd > 0.35) ne (early_fall > 0.35)
    let errors = errors + 1
  end
  let checked = checked + 4
  let k = k + 1
end
echo "second_stage_errors = $&errors"
echo "second_stage_checked = $&checked"

* first stage clock-to-output, pin charge per edge and supply current
* Outputs that do not change at an edge cross later than 100 ps and are skipped.
let late_delay = 0
let early_delay = 0
let k = 2
while k < 13
  meas tran tr when v(ck3_pin)=0.35 rise=$&k
  meas tran tq when v(late)=0.35 cross=1 td=$&tr
  meas tran tqe when v(early)=0.35 cross=1 td=$&tr
  let delay = tq - tr
  if delay < 100e-12
    if delay > late_delay
      let late_delay = delay
    end
  end
  let delay = tqe - tr
  if delay < 100e-12
    if delay > early_delay
      let early_delay = delay
    end
  end
  let k = k + 1
end
let late_delay_ps = 1e12 * late_delay
let early_delay_ps = 1e12 * early_delay
echo "late_delay_ps = $&late_delay_ps"
echo "early_delay_ps = $&early_delay_ps"
meas tran tr when v(ck3_pin)=0.35 rise=6
let t1 = tr - 30e-12
let t2 = tr + 40e-12
meas tran qck integ i(vmck) from=$&t1 to=$&t2
meas tran trb when v(ck3b_pin)=0.35 rise=6
let t1 = trb - 30e-12
let t2 = trb + 40e-12
meas tran qckb integ i(vmckb) from=$&t1 to=$&t2
meas tran td_up when v(d)=0.35 rise=4
let t1 = td_up - 30e-12
let t2 = td_up + 40e-12
meas tran qd integ i(vmd) from=$&t1 to=$&t2
let supply = v(vdd)[0]
let cck_ff = 1e15 * qck / supply
let cckb_ff = 1e15 * qckb / supply
let cd_ff = 1e15 * qd / supply
echo "ck_charge_ff = $&cck_ff"
echo "ckb_charge_ff = $&cckb_ff"
echo "d_charge_ff = $&cd_ff"
meas tran isupply avg i(vmsupply) from=1n to=4n
let first_stage_ua = 1e6 * isupply
echo "first_stage_ua = $&first_stage_ua"

* setup and hold of the first stage, by bisection on the time of one data step
* Times are from the ck pin edge to the d pin crossing. Setup: the new bit must show at the output
* 20 ps after the updating edge. Hold: the old bit must stay, with no glitch past mid-rail.
meas tran t_rise when v(ck3_pin)=0.35 rise=3
meas tran t_fall when v(ck3_pin)=0.35 fall=3
set t_rise = "$&t_rise"
set t_fall = "$&t_fall"
foreach case 1 2 3 4
  if $case < 3
    set edge = $t_rise
    set watch = late
    set update = $t_rise
  else
    set edge = $t_fall
    set watch = early
    let update = $t_fall + half
    set update = "$&update"
  end
  let hold = 1 - ($case - 2 * floor($case / 2))
  set hold = "$&hold"
  set early_side = -40e-12
  set late_side = 40e-12
  set found = 99
  set n = 0
  while $n < 7
    let shift = 0.5 * ($early_side + $late_side)
    let tstep = $edge + shift - 17e-12
    let tstep2 = tstep + 15e-12
    alter @vdata[pwl] = [ 0 0 $&tstep 0 $&tstep2 0.7 5n 0.7 ]
    set shift = "$&shift"
    tran 1p 1.15n
    meas tran tpin when v(d)=0.35 cross=1
    let pin_shift = tpin - $edge
    if $hold > 0.5
      let tm = $update + 100e-12
      meas tran q find v($watch) at=$&tm
      meas tran qmax max v($watch) from=$edge to=$&tm
      let ok = (q lt 0.35) * (qmax lt 0.35)
    else
      let tm = $update + 20e-12
      meas tran q find v($watch) at=$&tm
      let ok = q gt 0.35
    end
    * setup is met for early steps, hold for late ones
    if ok > 0.5
      set found = "$&pin_shift"
      if $hold > 0.5
        set late_side = $shift
      else
        set early_side = $shift
      end
    else
      if $hold > 0.5
        set early_side = $shift
      else
        set late_side = $shift
      end
    end
    let n = $n + 1
    set n = "$&n"
  end
  set result_$case = "$found"
end
let setup_rise_ps = -1e12 * $result_1
let hold_rise_ps = 1e12 * $result_2
let setup_fall_ps = -1e12 * $result_3
let hold_fall_ps = 1e12 * $result_4
echo "setup_rise_ps = $&setup_rise_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "setup_fall_ps = $&setup_fall_ps"
echo "hold_fall_ps = $&hold_fall_ps"
echo run_done
.endc
.end
