* Package stripline: pad-to-pad pulse of the 6 mA driver and the 50 ohm pulse of S21
.include header.spice
.include stripline_25mm.sp

Vdd vdd 0 {vdd}

* One UI pulse from 100 ps, linear ramps of 25 ps (20 ps from 10 to 90 %)
.param start=100p ui=83.333p ramp=25p

* pad-to-pad path: the driver sinks 6 mA from the TX pad
Itx p_v 0 pwl(0 0 {start} 0 {start+ramp} 6m {start+ui} 6m {start+ui+ramp} 0)
Rta p_a vdd 50
Rtv p_v vdd 50
Rtb p_b vdd 50
Cta p_a 0 150f
Ctv p_v 0 150f
Ctb p_b 0 150f
Xp p_a p_v p_b p_ra p_rv p_rb 0 stripline3
Rra p_ra vdd 50
Rrv p_rv vdd 50
Rrb p_rb vdd 50
Cra p_ra 0 150f
Crv p_rv 0 150f
Crb p_rb 0 150f

* S21 path: a 1 V pulse through 50 ohm, aggressors in 50 ohm at both ends
Vs s_src 0 pwl(0 0 {start} 0 {start+ramp} 1 {start+ui} 1 {start+ui+ramp} 0)
Rs s_src s_v 50
Rsa s_a 0 50
Rsb s_b 0 50
Xs s_a s_v s_b s_ra s_rv s_rb 0 stripline3
Rla s_ra 0 50
Rlv s_rv 0 50
Rlb s_rb 0 50

.control
tran 1p 4n 0 1p
let drop = v(vdd) - v(p_rv)
let s21_pulse = 2 * v(s_rv)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.dat drop s21_pulse
echo run_done
.endc
.end
