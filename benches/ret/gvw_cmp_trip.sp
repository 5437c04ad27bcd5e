gvw_cmp trip point and its supply shift at the retention variant's levels

* SUPPLY AND BIAS
* IB_CMP is 0.75 of galvoltwatch's, VREF 0.400 V behind the core's R3 tap,
* and the tap's source resistance that of gvw_divider_ret's code 4.
vsup VDD 0 {vdd}
vbsup VB 0 {vdd}
ibias pbias 0 0.09u
xpd pbias pbias VB VB sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc ib pbias VB VB sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_ib ib 0 cparasitic C=15f

* INPUTS
vref ref 0 0.4
rref ref inn 3.3meg
cref inn 0 0.6p
vtap src 0 0.4
rtap src inp 800k
xw_tap inp 0 cparasitic C=10f

* DUT AND LOAD
xdut VDD 0 inp inn ib out gvw_cmp
xw_out out 0 cparasitic C=8f
xload nout out VDD VDD 0 sg13g2_nand2_1
ehalf half 0 VDD 0 0.5

* NO BIAS
* No current reaches IBIAS, VREF is still at ground and the tap is well above
* it, which is the state that would read high if anything did.
vzero VZ 0 {vdd}
xdutz VZ 0 inpz 0 ibz outz gvw_cmp
etapz inpz 0 VZ 0 0.5063
xw_ibz ibz 0 cparasitic C=15f
xw_outz outz 0 cparasitic C=8f
xloadz noutz outz VZ VZ 0 sg13g2_nand2_1

.csparam nominal_supply = {vnom}
.csparam floor_supply = {vfloor}
.csparam top_supply = {vtop}

* Its DC sweeps take the default reltol: at 1e-5 every point at the slow
* corner fell back to gmin stepping.
.option gmin=1e-15 reltol=1e-4
.control
save v(out) v(half) v(inp) v(inn) i(vsup) v(outz) v(VZ)
dc vtap 0.38 0.42 20u
meas dc vtrip when v(out)=v(half) cross=1
meas dc vneg find v(inn) at=0.4
let trip = (vtrip - vneg)*1000
echo "trip_offset_mv = $&trip"

* SUPPLY CURRENT, OUTPUT HIGH AND LOW
alter vtap dc=0.42
op
let idd_high = -i(vsup)*1e6
echo "idd_high_ua = $&idd_high"
alter vtap dc=0.38
op
let idd_low = -i(vsup)*1e6
echo "idd_low_ua = $&idd_low"

alter vsup dc=$&nominal_supply
alter vbsup dc=$&nominal_supply
dc vtap 0.38 0.42 20u
meas dc vtrip when v(out)=v(half) cross=1
meas dc vneg find v(inn) at=0.4
let trip = (vtrip - vneg)*1000
set trip_high = "$&trip"

alter vsup dc=$&floor_supply
alter vbsup dc=$&floor_supply
dc vtap 0.38 0.42 20u
meas dc vtrip when v(out)=v(half) cross=1
meas dc vneg find v(inn) at=0.4
let trip = (vtrip - vneg)*1000
set trip_low = "$&trip"

dc vzero 0.4 $&top_supply 10m
let share = 100*v(outz)/v(VZ)
meas dc share_max max share
echo "out_zero_bias_pct = $&share_max"

let shift = abs($trip_low - $trip_high)
echo "trip_nominal_mv = $trip_high"
echo "trip_floor_mv = $trip_low"
echo "offset_shift_mv = $&shift"
.endc
.end
