offset front: bias, termination and S2D of one slice
.include header.spice
.include cells.spice

* supply and the 20 uA reference from outside the IP
vdd vdd 0 {vdd}
Vref_meter iref iref_ext 0
Iref iref_ext 0 20u
Vref_hold ref_hold 0 0.35
Rref iref_ext ref_hold 1meg

* enables, cal and the S2D trim, LSB first
ven en 0 {vdd}
vden s2d_en 0 {vdd}
vcal cal 0 0
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 0
vst4 st4 0 0
vst5 st5 0 0

* The pad is the transmitter's 50 ohm against the 50 ohm termination: at DC the S2D sees their
* Thevenin equivalent, 25 ohm from the pad voltage, which the bench sets. vref is the clock
* legs' average through 10 kohm each into 2 pF.
vpad pad_src 0 {vdd}
rpad pad_src in 25
vvref vref_src 0 {vdd-0.068}
rvref vref_src vref 5k
cvref vref 0 2p

xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd 0 bias
xs2d in vref s2d_p s2d_n st0 st1 st2 st3 st4 st5 cal ib_s2d s2d_en vdd 0 rx_s2d

* wire; the summers' main pairs load these nets with gates only
Cw_in in 0 {wire_cap}
Cw_s2d_p s2d_p 0 {wire_cap}
Cw_s2d_n s2d_n 0 {wire_cap}
Cw_vref vref 0 {wire_cap}

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter
.end
