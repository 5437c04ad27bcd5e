galvoltwatch reset after a fast power-down and a deep dip
.include spice/galvoltwatch.spice
.include benches/ref_settle.spice
.include benches/dut.spice

* SUPPLY
* The part is released at the corner's supply {vdd} by t_down, the power-up
* bench's whole run. The first run then takes the supply to 0 V in 1 us, holds
* it there 5 us and ramps it up again at the power-up bench's slope ({vtop} in
* 50 us). The second takes it to 0.3 V in 1 us, holds it there 2 us and brings
* it back in 1 us.
.param t_down = {60u + ref_settle}
.param t_back = {t_down + 6u}
vsupply supply 0 pwl(0 0 10u {vdd} {t_down} {vdd} {t_down + 1u} 0 {t_back} 0
+ {t_back + 50u*vdd/vtop} {vdd})
rsupply supply vdd 10

.csparam vdd_value = {vdd}
.csparam t_down_value = {t_down}
.csparam t_back_value = {t_back}
.csparam t_cycle_end = {t_back + 60u + ref_settle}

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok) v(xdut.ref_ok)

* POWER-DOWN AND RAMP
* The window is the power-up bench's: from VDD = 0.5 V on the ramp until the
* shortest release delay (10 us) after the later of the last rises of CMP_OK
* and REF_OK before release.
tran 20n $&t_cycle_end
meas tran t_half_volt when v(vdd)=0.5 rise=1 from=$&t_back_value
let half = 0.5*v(vdd)
meas tran t_release when v(rst_n)=half rise=1 from=$&t_half_volt
meas tran t_cmp_ok when v(xdut.cmp_ok)=half rise=last from=$&t_half_volt to=$&t_release
meas tran t_ref_ok when v(xdut.ref_ok)=half rise=last from=$&t_half_volt to=$&t_release
let t_trip = t_cmp_ok
if t_ref_ok > t_cmp_ok
  let t_trip = t_ref_ok
end
let t_window_end = t_trip + 10u
let share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
meas tran rstn_peak max share from=$&t_half_volt to=$&t_window_end
meas tran vdd_trip find v(vdd) at=$&t_trip
let delay = (t_release - t_trip)*1e6
echo "rstn_return_pct = $&rstn_peak"
echo "return_trip_vdd_v = $&vdd_trip"
echo "return_delay_us = $&delay"
destroy all

* DIP TO 0.3 V
* As in the power-up window, RST_N is read from VDD = 0.5 V on the return,
* and until 10 us after the supply is back, before any release may come.
let t1 = t_down_value + 1u
let t2 = t_down_value + 3u
let t3 = t_down_value + 4u
let t_dip_to = t3 + 10u
alter @vsupply[pwl] = [ 0 0 10u $&vdd_value $&t_down_value $&vdd_value $&t1 0.3 $&t2 0.3 $&t3 $&vdd_value ]
tran 20n $&t_dip_to
meas tran t_dip_half when v(vdd)=0.5 rise=1 from=$&t2
let share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
meas tran rstn_dip max share from=$&t_dip_half to=$&t_dip_to
echo "rstn_dip_pct = $&rstn_dip"
.endc
.end
