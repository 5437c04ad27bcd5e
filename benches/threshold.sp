galvoltwatch falling and rising thresholds at trim code 4
.include spice/galvoltwatch.spice
.include benches/ref_settle.spice
.include benches/dut.spice

* SWEEP LEVELS
* Set from {vfloor} and the span to {vnom}. The falling window of either supply
* domain lies within 0.19 to 0.59 of the span, and every allowed rising trip
* below 0.73 of it (1.00 to 1.09 V and 1.13 V here).
.param span = {vnom - vfloor}
.param fall_top = {vfloor + 0.64*span}
.param fall_bottom = {vfloor + 0.14*span}
.param rise_bottom = {vfloor + 0.24*span}
.param rise_top = {vfloor + 0.74*span}
.param slope = 2e3
.param t_sweep = {30u + ref_settle}
.param t_bottom = {t_sweep + (fall_top - fall_bottom)/slope}
.param t_rise = {t_bottom + 5u}
.param t_end = {t_rise + (rise_top - rise_bottom)/slope}
.csparam hold_end = {20u + ref_settle}
.csparam bottom_time = {t_bottom}
.csparam reset_time = {t_bottom + 3u}
.csparam stop_time = {t_end + 7u}
.csparam stop_level = {0.9*vfloor}

* SUPPLY
* A power-up from 0 V to {vtop} in 20 us, held there for the reference's
* start-up allowance ref_settle, from benches/ref_settle.spice (20 us for
* galvoltwatch, whose CMP_OK last rises at 19 us (tt) and 25 us (slow)), so a
* part whose thresholds lie anywhere in the supply range is released before the
* falling sweep starts. The sweeps
* run at 2 mV/us through each window, so that a comparator delay of 0.5 us moves
* a trip by 1 mV. The 21 mV/us fall from {vtop} reads a trip at most 11 mV low,
* less than the 20 mV kept above the falling window, so a trip in the fast part
* reads outside it. The reset at the bottom lasts 3 us, long enough for the
* timer to empty. The sweep ends at the corner's supply {vdd}.
vsupply supply 0 pwl(0 0 20u {vtop} {20u + ref_settle} {vtop} {t_sweep} {fall_top} {t_bottom} {fall_bottom}
+ {t_bottom + 2u} {vfloor} {t_bottom + 3u} {vfloor} {t_rise} {rise_bottom} {t_end} {rise_top}
+ {t_end + 5u} {vtop} {t_end + 6u} {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(xdut.cmp_ok) v(xdut.vref) v(xdut.tap)

* The run stops once CMP_OK is back high after the reset at the bottom, since
* nothing after the rising trip is read.
stop when time > $&reset_time when v(xdut.cmp_ok) > $&stop_level
tran 200n $&stop_time

let cmp_half = 0.5*v(vdd)
meas tran t_fall when v(xdut.cmp_ok)=cmp_half fall=1 from=$&hold_end
meas tran t_rise when v(xdut.cmp_ok)=cmp_half rise=1 from=$&bottom_time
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
