galvoltwatch falling and rising thresholds at trim code 4
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* Up to the corner's supply and settled, then 2 mV/us through the falling
* window and back up through the rising window, so that a comparator delay of
* 0.5 us moves a trip by 1 mV. The reset at the bottom of the window lasts
* 3 us, long enough for the timer to empty.
vsupply supply 0 pwl(0 0 5u {vdd} 27u {vdd} 30u 1.095 80u 0.995 83u 1.005 148u 1.135 150u {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(xdut.cmp_ok) v(xdut.vref) v(xdut.tap)
tran 100n 150u

let cmp_half = 0.5*v(vdd)
meas tran t_fall when v(xdut.cmp_ok)=cmp_half fall=1 from=30u
meas tran t_rise when v(xdut.cmp_ok)=cmp_half rise=1 from=83u
meas tran vth_fall find v(vdd) at=$&t_fall
meas tran vth_rise find v(vdd) at=$&t_rise
let hyst = 1000*(vth_rise - vth_fall)

* HYSTERESIS SPLIT
* The tap's share of VDD at each trip gives R_HYS's part, the rest is the
* comparator's input at the trip and VREF's move between the two trips.
meas tran vref_fall find v(xdut.vref) at=$&t_fall
meas tran vref_rise find v(xdut.vref) at=$&t_rise
meas tran tap_fall find v(xdut.tap) at=$&t_fall
meas tran tap_rise find v(xdut.tap) at=$&t_rise
let ratio_fall = tap_fall/vth_fall
let ratio_rise = tap_rise/vth_rise
let hyst_divider = 1000*vref_fall*(1/ratio_rise - 1/ratio_fall)
let hyst_comparator = 1000*((tap_rise - vref_rise)/ratio_rise - (tap_fall - vref_fall)/ratio_fall)
let hyst_vref = 1000*(vref_rise - vref_fall)/ratio_rise
echo "hyst_divider_mv = $&hyst_divider"
echo "hyst_comparator_mv = $&hyst_comparator"
echo "hyst_vref_mv = $&hyst_vref"

echo "vth_fall_v = $&vth_fall"
echo "vth_rise_v = $&vth_rise"
echo "hyst_mv = $&hyst"
.endc
.end
