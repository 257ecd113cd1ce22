S2D calibration on the shared vref: cal offset and vref movement with a neighbour in mission mode
.include header.spice
.include cells.spice

* supplies
vsup vdd 0 {vdd}

* forwarded clock: 6 GHz from a 50 ohm source with 20 ps edges, pad swing 136 mV
.param rterm={50*res_scale}
.param vlow={vdd-0.136*(rterm+50)/rterm}
vlegp legp 0 pulse({vdd} {vlow} 0 20p 20p 63.3p 166.67p)
vlegn legn 0 pulse({vlow} {vdd} 0 20p 20p 63.3p 166.67p)
rlegp legp padp 50
rlegn legn padn 50
iibck vdd ibck 20u
Xck padp padn ck ckb vref ibck en vdd 0 rx_ckrcv
Cck ck 0 15f
Cckb ckb 0 15f

* the other fourteen slices' reference gates on vref
Cvref vref 0 {14*3.5f}

* slice under calibration: TX holds high, then low from 2.17 ns; cal rises at 0.5 ns
* (calon=0 repeats the run without cal, so that vref's own settling drops out)
vdutsrc dutsrc 0 pwl(0 {vdd} 2.1667n {vdd} 2.1867n {vlow})
rdutsrc dutsrc dutpad 50
Xtermd dutpad dutin vdd 0 rx_term
vamd vref vrefd 0
.param calon=1
vcals cals 0 pwl(0 0 0.5n 0 0.52n {vdd*calon})
rcal cals cal 100
iibd vdd ibd 20u
Xdut dutin vrefd dutp dutn 0 0 0 0 0 0 cal ibd en vdd 0 rx_s2d

* neighbour slice in mission mode: data 1100 at 12 Gb/s with 20 ps edges
vnbsrc nbsrc 0 pulse({vdd} {vlow} 0 20p 20p 146.7p 333.3p)
rnbsrc nbsrc nbpad 50
Xtermn nbpad nbin vdd 0 rx_term
vamn vref vrefn 0
iibn vdd ibn 20u
Xnb nbin vrefn nbp nbn 0 0 0 0 0 0 0 ibn en vdd 0 rx_s2d

* controls
ven en 0 {vdd}
vcml cml 0 {vdd-0.15}
vcode0 c0 0 0

* loads: each S2D drives the main pairs of its two summers
iibs1 vdd ibs1 20u
iibs2 vdd ibs2 20u
iibs3 vdd ibs3 20u
iibs4 vdd ibs4 20u
Xsd1 dutp dutn cml cml cml cml cml cml sd1p sd1n c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibs1 en vdd 0 rx_summer
Xsd2 dutp dutn cml cml cml cml cml cml sd2p sd2n c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibs2 en vdd 0 rx_summer
Xsn1 nbp nbn cml cml cml cml cml cml sn1p sn1n c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibs3 en vdd 0 rx_summer
Xsn2 nbp nbn cml cml cml cml cml cml sn2p sn2n c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0
+ c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 c0 ibs4 en vdd 0 rx_summer
Cwd1 dutp 0 1f
Cwd2 dutn 0 1f
Cwn1 nbp 0 1f
Cwn2 nbn 0 1f

.option method=gear

.control
set noaskquit

* reference run without cal
alterparam calon = 0
reset
tran 1p 2.1667n 0 1p
linearize v(vref)
set refplot = $curplot

* run with the DUT entering cal at 0.5 ns
alterparam calon = 1
reset
tran 1p 3.8333n 0 1p
let voddut = v(dutp) - v(dutn)
let vodnb = v(nbp) - v(nbn)

* windows of one data period: mission (0.17-0.5 ns), cal with pad high (1.83-2.17 ns), cal with pad low (3.5-3.83 ns).
* The reference gate's decoupling capacitor settles onto the input with about 0.2 ns through the cal switch.
meas tran vref_m avg v(vref) from=0.1667n to=0.5n
meas tran in_m avg v(dutin) from=0.1667n to=0.5n
meas tran vod_m avg voddut from=0.1667n to=0.5n
meas tran vod_ch avg voddut from=1.8333n to=2.1667n
meas tran vod_cl avg voddut from=3.5n to=3.8333n
meas tran nb_m avg vodnb from=0.1667n to=0.5n
meas tran nb_c avg vodnb from=1.8333n to=2.1667n
meas tran id_m avg i(vamd) from=0.1667n to=0.5n
meas tran id_c avg i(vamd) from=1.8333n to=2.1667n
meas tran in_nb avg i(vamn) from=1.8333n to=2.1667n
meas tran vref_ppm pp v(vref) from=0.1667n to=0.5n
set calplot = $curplot

* the DUT's gain from its mission-mode output with the pad held high
let gain = vod_m/(in_m - vref_m)
echo "s2dcal_gain = $&gain"

* cal offset, input referred: the output with the reference gate on the input
let err_high = vod_ch/gain*1e3
let err_low = vod_cl/gain*1e3
echo "s2dcal_cal_offset_pad_high_mv = $&err_high"
echo "s2dcal_cal_offset_pad_low_mv = $&err_low"
let ripple = vref_ppm*1e3
echo "s2dcal_vref_v = $&vref_m"
echo "s2dcal_vref_ripple_mv = $&ripple"

* current into the shared vref from the DUT's pin, and the neighbour's offset shift
let idm = id_m*1e9
let idc = id_c*1e9
let inb = in_nb*1e9
let nb_shift = (nb_c - nb_m)/gain*1e3
echo "s2dcal_vref_pin_mission_na = $&idm"
echo "s2dcal_vref_pin_cal_na = $&idc"
echo "s2dcal_vref_pin_neighbour_na = $&inb"
echo "s2dcal_neighbour_shift_mv = $&nb_shift"

* vref with cal minus vref without, while the DUT's pad is held high
linearize v(vref)
let dv = v(vref) - {$refplot}.v(vref)
meas tran dv_ch avg dv from=1.8333n to=2.1667n
meas tran dv_max max dv from=0.45n to=2.1667n
meas tran dv_min min dv from=0.45n to=2.1667n
let step_high = dv_ch*1e6
let exc = max(abs(dv_max), abs(dv_min))*1e6
echo "s2dcal_vref_step_pad_high_uv = $&step_high"
echo "s2dcal_vref_excursion_uv = $&exc"
echo run_done
.endc
.end
