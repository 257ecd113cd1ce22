bias block bench: output current against output voltage, settling after en
.include header.spice
.include cells.spice

* supplies
vsup vdd 0 {vdd}

* reference from outside the IP: 20 uA with a real output resistance and pin capacitance
iref iref 0 20u
rref iref 0 10meg
cref iref 0 100f

* en from the logic, 30 ps edge behind its driver resistance
.param en0=1
ven ens 0 pwl(0 {vdd*en0} 2n {vdd*en0} 2.03n {vdd})
ren ens en 100

Xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 en vdd 0 bias

* block loads: each block sinks ib in its own NMOS diode and mirrors it to about 150 fins of tails
vam0 ib0 l0 0
.subckt blockload ib vss
Ndiode ib ib vss vss nmos_lvt l=20n nfin=4
Ntails vss ib vss vss nmos_lvt l=20n nfin=150
.ends blockload
Xl0 l0 0 blockload
Xl1 ib1 0 blockload
Xl2 ib2 0 blockload
Xl3 ib3 0 blockload
Xl4 ib4 0 blockload
Xl5 ib5 0 blockload
Xl6 ib6 0 blockload
Xl7 ib7 0 blockload
Xl8 ib8 0 blockload
Xl9 ib9 0 blockload
Xl10 ib10 0 blockload
Xl11 ib11 0 blockload
Xl12 ib12 0 blockload
Xl13 ib13 0 blockload
Xl14 ib14 0 blockload

* output under test, held at a set voltage
vout ib15 0 0.35

.option method=gear

.control
set noaskquit

* output current against output voltage, en high
dc vout 0.25 0.45 0.05
let iout = i(vout)
let ratio = iout/20e-6
let err = abs(ratio - 1)
let i_025 = iout[0]*1e6
let i_030 = iout[1]*1e6
let i_035 = iout[2]*1e6
let i_040 = iout[3]*1e6
let i_045 = iout[4]*1e6
let err_max_pct = vecmax(err)*100
echo "bias_i_025_ua = $&i_025"
echo "bias_i_030_ua = $&i_030"
echo "bias_i_035_ua = $&i_035"
echo "bias_i_040_ua = $&i_040"
echo "bias_i_045_ua = $&i_045"
echo "bias_err_max_pct = $&err_max_pct"
let rout = 0.2/abs(iout[0]-iout[4])/1000
echo "bias_rout_kohm = $&rout"

* operating point into a block diode
op
let vload = v(l0)
let iload = i(vam0)*1e6
let viref = v(iref)
echo "bias_load_v = $&vload"
echo "bias_load_ua = $&iload"
echo "bias_iref_v = $&viref"

* settling after en rises at 2 ns
alterparam en0=0
reset
tran 10p 40n 0 20p
let ia = i(vam0)
let ib = i(vout)
meas tran ia_final avg ia from=35n to=40n
meas tran ib_final avg ib from=35n to=40n
let bada = abs(ia - ia_final) gt 0.02*ia_final
let badb = abs(ib - ib_final) gt 0.02*ib_final
let ta = vecmax(bada*time) - 2.015n
let tb = vecmax(badb*time) - 2.015n
let settle_load_ns = ta*1e9
let settle_fixed_ns = tb*1e9
echo "bias_settle_load_ns = $&settle_load_ns"
echo "bias_settle_fixed_ns = $&settle_fixed_ns"
let ia_ua = ia_final*1e6
echo "bias_load_final_ua = $&ia_ua"
meas tran ioff avg ia from=0.5n to=1.9n
let ioff_na = ioff*1e9
echo "bias_off_na = $&ioff_na"
echo run_done
.endc
.end
