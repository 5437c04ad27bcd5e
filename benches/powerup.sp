galvoltwatch power-up ramp, 0 to the top of the supply range in 50 us
* The supply rises at that slope ({vtop} in 50 us) to the corner's supply {vdd}
* and stays there: at the fast corner this is the ramp to {vtop} itself.
.include spice/galvoltwatch.spice
.include benches/ref_settle.spice
.include benches/dut.spice

* SUPPLY
vsupply supply 0 pwl(0 0 {50u*vdd/vtop} {vdd})
rsupply supply vdd 10

.csparam released = {0.9*vdd}
* The release comes after the reference's start-up allowance (ref_settle, from
* benches/ref_settle.spice) and a full release delay, so the run may last that
* long.
.csparam t_end = {60u + ref_settle}

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok) v(xdut.ref_ok)

* The run stops once RST_N is near VDD after the release, since nothing later
* is read.
stop when v(rst_n) > $&released
tran 20n $&t_end

* WINDOW
* The comparator can read high while the starved reference is still low, and
* REF_OK can rise after it, so the rising trip is the later of the last rising
* edges of CMP_OK and REF_OK before RST_N first rises: the moment at which the
* monitor takes the supply as good. The window closes the shortest allowed
* release delay (10 us) after it.
meas tran t_half_volt when v(vdd)=0.5 rise=1
let half = 0.5*v(vdd)
meas tran t_release when v(rst_n)=half rise=1 from=$&t_half_volt
meas tran t_cmp_ok when v(xdut.cmp_ok)=half rise=last from=$&t_half_volt to=$&t_release
meas tran t_ref_ok when v(xdut.ref_ok)=half rise=last from=$&t_half_volt to=$&t_release
let t_trip = t_cmp_ok
if t_ref_ok > t_cmp_ok
  let t_trip = t_ref_ok
end
let t_window_end = t_trip + 10u

* RST_N AS A SHARE OF VDD
let share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
meas tran rstn_peak max share from=$&t_half_volt to=$&t_window_end
meas tran vdd_trip find v(vdd) at=$&t_trip
meas tran vdd_cmp_ok find v(vdd) at=$&t_cmp_ok
meas tran vdd_ref_ok find v(vdd) at=$&t_ref_ok
let delay = (t_release - t_trip)*1e6

echo "rstn_low_pct = $&rstn_peak"
echo "trip_vdd_v = $&vdd_trip"
echo "cmp_ok_vdd_v = $&vdd_cmp_ok"
echo "ref_ok_vdd_v = $&vdd_ref_ok"
echo "ref_ok_us = $&t_ref_ok"
echo "ramp_delay_us = $&delay"
.endc
.end
