* Package stripline: S21 between 50 ohm ends and pad-to-pad transimpedance
.include header.spice
.include stripline_25mm.sp

Vdd vdd 0 {vdd}

* S21 path: victim driven through 50 ohm, aggressors in 50 ohm at both ends
Vs s_src 0 dc 0 ac 1
Rs s_src s_v 50
Rsa s_a 0 50
Rsb s_b 0 50
Xs s_a s_v s_b s_ra s_rv s_rb 0 stripline3
Rla s_ra 0 50
Rlv s_rv 0 50
Rlb s_rb 0 50

* pad-to-pad path: unit current into the TX pad, 50 ohm to vdd and 150 fF at every end
Itx 0 p_v dc 0 ac 1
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

.control
* 25 MHz steps from DC: the grid of the inverse FFT (40 ns window)
ac lin 2001 0 50G
let s21 = 2 * v(s_rv) / v(s_src)
let zpad = v(p_rv)
set wr_singlescale
set wr_vecnames
wrdata channel_ac.dat s21 zpad
echo run_done
.endc
.end
