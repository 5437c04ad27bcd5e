galvoltwatch release delay with the supply just above the rising threshold
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* Settled at 1.03 V (vfloor + 0.32 of the span to {vnom}), under the rising
* trips the threshold bench finds, then up at 1 mV/us, so that
* the supply is within about 40 mV of the rising threshold for the whole delay.
* A timer whose trip followed VDD would be shortest here. The rise ends at the
* corner's supply.
.param start = {vfloor + 0.32*(vnom - vfloor)}
vsupply supply 0 pwl(0 0 5u {start} 30u {start} {30u + (vdd - start)*1m} {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok)
tran 50n 125u
let half = 0.5*v(vdd)
meas tran t_release when v(rst_n)=half rise=1 from=30u
meas tran t_cross when v(xdut.cmp_ok)=half rise=last from=30u to=$&t_release
meas tran vdd_cross find v(vdd) at=$&t_cross
meas tran vdd_release find v(vdd) at=$&t_release
let delay = (t_release - t_cross)*1e6
let above = 1000*(vdd_release - vdd_cross)
echo "delay_us = $&delay"
echo "rise_during_delay_mv = $&above"
.endc
.end
