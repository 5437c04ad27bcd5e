galvoltwatch brown-out, a fall to the bottom of the supply range in 1 us
* The fall runs from the corner's supply {vdd} (1.2 V at the typical corner) to
* {vfloor} (0.95 V).
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* Released at {vdd} well before the fall at 70 us, whose start is the time origin.
vsupply supply 0 pwl(0 0 10u {vdd} 70u {vdd} 71u {vfloor} 80u {vfloor})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n) v(xdut.vref)
tran 20n 80u

* RELEASED BEFORE THE FALL
let rst_half = 0.5*v(vdd)
meas tran t_release when v(rst_n)=rst_half rise=1

* ASSERTION
let rst_low = 0.1*v(vdd)
meas tran t_assert when v(rst_n)=rst_low fall=1 from=70u
let assert = (t_assert - 70u)*1e6

* VREF DURING THE FALL
meas tran vref_before find v(xdut.vref) at=69.9u
meas tran vref_high max v(xdut.vref) from=70u to=72u
meas tran vref_low min v(xdut.vref) from=70u to=72u
let excursion = 1000*max(vref_high - vref_before, vref_before - vref_low)

echo "assert_us = $&assert"
echo "vref_excursion_mv = $&excursion"
.endc
.end
