galvoltwatch hysteresis at a trim code
.include spice/galvoltwatch.spice
.include benches/ref_settle.spice
.param code = 4
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
* The code's nominal falling threshold, 1.045 V and 14 mV a code at the span
* of 0.25 V from {vfloor} to {vnom}.
.param span = {vnom - vfloor}
.param fall = {vfloor + (0.38 + 0.056*(code - 4))*span}

* DEVICE UNDER TEST
xdut vdd 0 rst_n trim0 trim1 trim2 0 0 pass fail atb galvoltwatch
etrim0 trim0 0 vdd 0 {bit0}
etrim1 trim1 0 vdd 0 {bit1}
etrim2 trim2 0 vdd 0 {bit2}
xload rst_load rst_n vdd 0 sg13g2_buf_1
cwire rst_n 0 20f

* SUPPLY
* Settled at the corner's supply for the reference's start-up allowance
* (ref_settle, from benches/ref_settle.spice), then 2 mV/us from 30 mV above
* the code's nominal falling threshold to 30 mV below it, and back up to 70 mV
* above it (0.12 and 0.28 of the span).
.param t0 = {ref_settle + 7u}
.csparam t_down = {t0 + 3u}
.csparam t_up = {t0 + 36u}
.csparam t_end = {t0 + 83u}
vsupply supply 0 pwl(0 0 5u {vdd} {t0} {vdd} {t0 + 3u} {fall + 0.12*span} {t0 + 33u} {fall - 0.12*span}
+ {t0 + 36u} {fall - 0.08*span} {t0 + 81u} {fall + 0.28*span} {t0 + 83u} {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(xdut.cmp_ok)
tran 100n $&t_end
let cmp_half = 0.5*v(vdd)
meas tran t_fall when v(xdut.cmp_ok)=cmp_half fall=1 from=$&t_down
meas tran t_rise when v(xdut.cmp_ok)=cmp_half rise=1 from=$&t_up
meas tran vth_fall find v(vdd) at=$&t_fall
meas tran vth_rise find v(vdd) at=$&t_rise
let hyst = 1000*(vth_rise - vth_fall)
echo "vth_fall_v = $&vth_fall"
echo "hyst_mv = $&hyst"
.endc
.end
