galvoltwatch release delay after a supply step from 0 V
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* 0 V to the corner's supply in 1 us. The supply passes every rising threshold
* the specification allows within 20 ns of 1.075 V, so that crossing starts the
* count, and the reference's start-up is part of the delay. That level is
* {vfloor} plus half the span to {vnom}, the middle of the rising thresholds
* allowed in either supply domain.
vsupply supply 0 pwl(0 0 1u {vdd} 60u {vdd})
rsupply supply vdd 10
.csparam count_level = {vfloor + 0.5*(vnom - vfloor)}

.control
save v(vdd) v(rst_n) v(xdut.ref_ok) v(xdut.cmp_ok) v(xdut.vref)
tran 20n 60u
let half = 0.5*v(vdd)
meas tran t_cross when v(vdd)=$&count_level rise=1
meas tran t_ref_ok when v(xdut.ref_ok)=half rise=1
meas tran t_release when v(rst_n)=half rise=1 from=$&t_cross
let delay = (t_release - t_cross)*1e6
let ref_ok_us = (t_ref_ok - t_cross)*1e6
echo "delay_us = $&delay"
echo "ref_ok_us = $&ref_ok_us"

* START OF THE COUNT
* The count starts when CMP_OK rises for the last time, which at the slow
* corner waits for VREF to come down from its start-up overshoot.
meas tran t_cmp_ok when v(xdut.cmp_ok)=half rise=last to=$&t_release
meas tran vref_peak max v(xdut.vref)
let cmp_ok_us = (t_cmp_ok - t_cross)*1e6
echo "cmp_ok_us = $&cmp_ok_us"
echo "vref_peak_v = $&vref_peak"
.endc
.end
