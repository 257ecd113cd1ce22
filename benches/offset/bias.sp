offset bias: the bias cell with each output held at a block's pin voltage, for its currents
.include header.spice
.include cells.spice

* supply and the 20 uA reference from outside the IP
vdd vdd 0 {vdd}
Vref_meter iref iref_ext 0
Iref iref_ext 0 20u
Vref_hold ref_hold 0 0.35
Rref iref_ext ref_hold 1meg
ven en 0 {vdd}

* The outputs are stacks of five PMOS, so their currents hardly move over the pins' voltages
* (0.29 to 0.46 V over the corners); each output meets a source at 0.35 V.
vpin pin 0 0.35
vsle pin ib_sle 0
vslx pin ib_slx 0
vslo pin ib_slo 0
vlae pin ib_lae 0
vlax pin ib_lax 0
vlao pin ib_lao 0

xbias iref ib_s2d ib_sume ib_sumo ib_rcf ib_rcs ib_sle ib_slx ib_slo ib_lae ib_lax ib_lao ib_sp1 ib_sp2 ib_sp3 ib_sp4 ib_sp5 en vdd 0 bias

* The kit's transistors come without Newton limiting, so an operating point converges only by
* source stepping: direct iteration and gmin stepping are skipped. 1 Gohm on every node holds the
* nodes that only off devices reach.
.option rshunt=1e9 sparse gminsteps=0 noopiter
.end
