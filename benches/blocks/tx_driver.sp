* tx_driver bench: tail current, pad levels, edges and predriver current into a 50 ohm line
.include header.spice
.include cells.spice
.param period=166.67p ramp=25p
.csparam rint={50*res_scale} supply_v={vdd} vhalf={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vbias vbias 0 {vdd}
Vpre vpre 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* bias: PMOS mirror from an ideal 20 uA reference
Iref nref 0 20u
Nb1 nref nref vbias vbias pmos_lvt l=20n nfin=8
Nb2 ibm nref vbias vbias pmos_lvt l=20n nfin=8
Vib ibm ib 0

* inputs from mux-sized CMOS stages, one toggle per UI as for the forwarded clock
Vin a 0 pulse(0 {vdd} 200p {ramp} {ramp} {period/2-ramp} {period})
Vinb ab 0 pulse({vdd} 0 200p {ramp} {ramp} {period/2-ramp} {period})
Ra a a1 200
Rab ab ab1 200
Ni1 inn a1 0 0 nmos_lvt l=20n nfin=6
Ni2 inn a1 vpre vpre pmos_lvt l=20n nfin=6
Ni3 inp ab1 0 0 nmos_lvt l=20n nfin=6
Ni4 inp ab1 vpre vpre pmos_lvt l=20n nfin=6
Cw1 inp 0 {wire_cap}
Cw2 inn 0 {wire_cap}

* line: 50 ohm to vdd at each pad
Rlp padp vline 50
Rln padn vline 50

Xdrv inp inn padp padn ib en vdd 0 tx_driver

.option rshunt=1e9

.control
* static: inp low, so padp carries the tail
op
let tail_dc = (2 * supply_v - v(padp) - v(padn)) * (1 / rint + 1 / 50) * 1e3
let ib_dc = i(vib) * 1e6
let padp_low = v(padp)
let padn_high = v(padn)
let tailnode = v(xdrv.tail)
echo "tail_dc_ma = $&tail_dc"
echo "ib_ua = $&ib_dc"
echo "padp_low_v = $&padp_low"
echo "padn_high_v = $&padn_high"
echo "tail_node_v = $&tailnode"

* disabled
alter Ven dc=0
op
let tail_off = (2 * supply_v - v(padp) - v(padn)) * (1 / rint + 1 / 50) * 1e6
echo "tail_off_ua = $&tail_off"
alter Ven dc=$&supply_v

* toggling
tran 0.5p 1.4n
meas tran phigh find v(padp) at=1.25n
meas tran plow find v(padp) at=1.33n
let v10 = plow + 0.1 * (phigh - plow)
let v90 = plow + 0.9 * (phigh - plow)
let vmid = (phigh + plow) / 2
meas tran trise trig v(padp) val=$&v10 rise=1 td=1n targ v(padp) val=$&v90 rise=1 td=1n
meas tran tfall trig v(padp) val=$&v90 fall=1 td=1n targ v(padp) val=$&v10 fall=1 td=1n
meas tran tin when v(inp)=$&vhalf rise=1 td=1n
meas tran tout when v(padp)=$&vmid rise=1 td=1n
let delay = tout - tin
meas tran isup avg i(vdd) from=0.5n to=1.3335n
meas tran ppad avg v(padp) from=0.5n to=1.3335n
meas tran npad avg v(padn) from=0.5n to=1.3335n
let predriver = (-isup - (2 * supply_v - ppad - npad) / rint) * 1e3

echo "pad_rise_ps = $&trise"
echo "pad_fall_ps = $&tfall"
echo "inp_to_pad_ps = $&delay"
echo "predriver_ma_6ghz = $&predriver"
echo run_done
.endc
.end
