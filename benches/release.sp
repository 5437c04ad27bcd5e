galvoltwatch release delay after a rising crossing
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* Held in reset at {vfloor}, then in 25 us (10 mV/us at the typical corner) up
* through the rising threshold to the corner's supply.
vsupply supply 0 pwl(0 0 5u {vfloor} 25u {vfloor} 50u {vdd} 110u {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok)
tran 20n 110u

* The comparator's last rising edge before release marks the crossing, which it
* follows within a fraction of a microsecond at this ramp rate.
let half = 0.5*v(vdd)
meas tran t_release when v(rst_n)=half rise=1 from=25u
meas tran t_cross when v(xdut.cmp_ok)=half rise=last from=25u to=$&t_release
let delay = (t_release - t_cross)*1e6

echo "delay_us = $&delay"
.endc
.end
