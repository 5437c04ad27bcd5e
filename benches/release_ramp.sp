galvoltwatch release delay on a 3 ms power-up ramp
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* 0 to {vtop} in 3 ms (0.44 mV/us at 1.32 V), to the corner's supply. The comparator's
* last rising edge before release marks the crossing of the rising threshold.
* The time step is held to 200 ns: with 1 us steps the crossing stopped on a
* too-small step in a VBIC unit of the core at the typical and slow corners.
vsupply supply 0 pwl(0 0 {3m*vdd/vtop} {vdd} 3.06m {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok)
tran 200n 3.06m
let half = 0.5*v(vdd)
meas tran t_half_volt when v(vdd)=0.5 rise=1
meas tran t_release when v(rst_n)=half rise=1 from=$&t_half_volt
meas tran t_cross when v(xdut.cmp_ok)=half rise=last from=$&t_half_volt to=$&t_release
meas tran vdd_release find v(vdd) at=$&t_release
let delay = (t_release - t_cross)*1e6
echo "delay_us = $&delay"
echo "release_vdd_v = $&vdd_release"
.endc
.end
