gvw_divider_ret tap ratios, thresholds and string current

* SUPPLIES
vsup VDD 0 {vdd}
vcmp VDDC 0 {vdd}

* CONTROL INPUTS
* Each input follows the swept supply through 1 kOhm, and its gain selects the level.
et0 d0 0 VDD 0 0
et1 d1 0 VDD 0 0
et2 d2 0 VDD 0 0
ehys dh 0 VDD 0 0
eten den 0 VDD 0 0
etsel dsel 0 VDD 0 0
rt0 d0 TRIM0 1k
rt1 d1 TRIM1 1k
rt2 d2 TRIM2 1k
rhys dh HYS 1k
rten den TEST_EN 1k
rtsel dsel TEST_SEL 1k

* DIVIDER AND COMPARATOR LOAD
* The comparator's bias is 0.75 of galvoltwatch's, and VREF is a tap of the
* core's R3 string, about 3.3 MOhm.
xdiv VDD 0 TRIM0 TRIM1 TRIM2 HYS TEST_EN TEST_SEL tap gvw_divider_ret
xw_tap tap 0 cparasitic C=10f
xw_hys HYS 0 cparasitic C=15f
ibias pbias 0 0.09u
xpd pbias pbias VDDC VDDC sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc ib pbias VDDC VDDC sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vref ref 0 0.4
rref ref inn 3.3meg
xcmp VDDC 0 tap inn ib out gvw_cmp

.option gmin=1e-15
.csparam nominal_supply = {vnom}
.csparam floor_supply = {vfloor}
.csparam sweep_low = {vfloor - 0.2*(vnom - vfloor)}
.csparam level = 0.4
.control
save v(tap) v(VDD) v(xdiv.bottom) i(vsup)

* TRIM CODES, FALLING (HYS LOW) AND RISING (HYS HIGH)
foreach code 0 1 2 3 4 5 6 7
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4)
  alter et0 gain=$&b0
  alter et1 gain=$&b1
  alter et2 gain=$&b2
  alter ehys gain=0
  dc vsup $&sweep_low $&nominal_supply 2m
  meas dc vfall when v(tap)=$&level cross=1
  let ratio = level/vfall
  echo "ratio_fall_c$code = $&ratio"
  echo "vth_fall_c$code = $&vfall"
  set fall = "$&vfall"
  alter ehys gain=1
  dc vsup $&sweep_low $&nominal_supply 2m
  meas dc vrise when v(tap)=$&level cross=1
  let ratio = level/vrise
  let hyst = (vrise - $fall)*1000
  echo "ratio_rise_c$code = $&ratio"
  echo "vth_rise_c$code = $&vrise"
  echo "hyst_c{$code}_mv = $&hyst"
end

* TEST TAPS, BOTH HYS STATES
alter et0 gain=0
alter et1 gain=0
alter et2 gain=0
alter eten gain=1
foreach sel 0 1
  alter etsel gain=$sel
  if $sel = 0
    set name = tlo
  else
    set name = thi
  end
  foreach hys 0 1
    alter ehys gain=$hys
    op
    let ratio = v(tap)/v(VDD)
    let vtest = level/ratio
    echo "ratio_{$name}_hys{$hys} = $&ratio"
    echo "vth_{$name}_hys{$hys} = $&vtest"
  end
end

* STRING CURRENT AND SWITCH
* R_HYS is read from the open switch's operating point, and the switch's
* share of the current from the closed one at the supply floor.
alter eten gain=0
alter et2 gain=1
alter ehys gain=0
alter vsup dc=$&nominal_supply
op
let istring = -i(vsup)*1e6
echo "string_ua = $&istring"
alter vsup dc=$&floor_supply
op
let rhys = v(xdiv.bottom)/(-i(vsup))
let rhys_kohm = rhys/1000
echo "rhys_kohm = $&rhys_kohm"
set rhys = "$&rhys"
alter ehys gain=1
op
let iswitch = -i(vsup) - v(xdiv.bottom)/$rhys
let ron = v(xdiv.bottom)/iswitch
echo "switch_ohms = $&ron"

* TAP LAG DURING A SUPPLY FALL
* Code 4, HYS low, VDD from {vnom} to {vfloor} in 1 us. The lag is the time from
* VDD passing the static threshold to the tap passing VREF.
alter ehys gain=0
alter vsup dc=$&nominal_supply
op
let vth4 = level*v(VDD)/v(tap)
set vth4 = "$&vth4"
alter @vsup[pwl] = [ 0 $&nominal_supply 1u $&nominal_supply 2u $&floor_supply 3u $&floor_supply ]
tran 2n 3u
meas tran t_supply when v(VDD)=$vth4 fall=1
meas tran t_tap when v(tap)=$&level fall=1
let lag = (t_tap - t_supply)*1e6
echo "tap_lag_us = $&lag"
.endc
.end
