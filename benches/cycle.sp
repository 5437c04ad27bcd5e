galvoltwatch whole cycle: power-up, release, brown-out, recovery, power-down
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* 0 to {vtop} (1.32 V) in 50 us, down to the corner's supply {vdd} (1.2 V
* typical), a fall to {vfloor} (0.95 V) in 1 us at 120 us, back to {vdd} at
* 135 us, and a power-down to 0 V in 50 us from 185 us.
vsupply supply 0 pwl(0 0 50u {vtop} 110u {vtop} 115u {vdd} 120u {vdd} 121u {vfloor} 135u {vfloor} 136u {vdd} 185u {vdd} 235u 0)
rsupply supply vdd 10
.csparam refok_lost = {0.5*vfloor}

.control
save v(vdd) v(rst_n) v(xdut.cmp_ok) v(xdut.ref_ok)
tran 20n 240u

let half = 0.5*v(vdd)
let low = 0.1*v(vdd)
let share = 100*v(rst_n)/(abs(v(vdd))+1e-9)

* EVENT 1, HELD DURING THE RAMP
* The rising trip is the later of the last rising edges of CMP_OK and REF_OK
* before RST_N first rises: the comparator can read high while the starved
* reference is low, and REF_OK can rise after it.
meas tran t_half_volt when v(vdd)=0.5 rise=1
meas tran t_release when v(rst_n)=half rise=1 from=$&t_half_volt
meas tran t_cmp_ok when v(xdut.cmp_ok)=half rise=last from=$&t_half_volt to=$&t_release
meas tran t_ref_ok when v(xdut.ref_ok)=half rise=last from=$&t_half_volt to=$&t_release
let t_trip = t_cmp_ok
if t_ref_ok > t_cmp_ok
  let t_trip = t_ref_ok
end
let t_held_end = t_trip + 10u
meas tran ramp_peak max share from=$&t_half_volt to=$&t_held_end
let held = ramp_peak le 10

* EVENT 2, RELEASE AFTER THE DELAY
let first_delay = (t_release - t_trip)*1e6
let released = (first_delay ge 10) and (first_delay le 40)

* EVENT 3, BROWN-OUT
meas tran t_assert when v(rst_n)=low fall=1 from=115u
let assert = (t_assert - 120u)*1e6
let asserted = (assert le 2) and (t_release lt 120u)

* EVENT 4, RECOVERY
meas tran t_rerelease when v(rst_n)=half rise=1 from=122u
meas tran t_recross when v(xdut.cmp_ok)=half rise=last from=122u to=$&t_rerelease
meas tran refok_low min v(xdut.ref_ok) from=120u to=$&t_rerelease
* REF_OK normally holds through the dip; where it fell, its rise counts too.
if refok_low < refok_lost
  meas tran t_rerefok when v(xdut.ref_ok)=half rise=last from=122u to=$&t_rerelease
  if t_rerefok > t_recross
    let t_recross = t_rerefok
  end
end
let second_delay = (t_rerelease - t_recross)*1e6
let recovered = (second_delay ge 10) and (second_delay le 40)

* EVENT 5, POWER-DOWN
meas tran t_down_half when v(vdd)=0.5 fall=1 from=185u
meas tran t_down_reset when v(rst_n)=low fall=1 from=185u
let powered_down = t_down_reset lt t_down_half

let events = held + released + asserted + recovered + powered_down
echo "ramp_peak_pct = $&ramp_peak"
meas tran trip_vdd find v(vdd) at=$&t_trip
echo "trip_vdd_v = $&trip_vdd"
echo "first_delay_us = $&first_delay"
echo "assert_us = $&assert"
echo "second_delay_us = $&second_delay"
echo "events_ok = $&events"

* WAVEFORMS FOR THE DATASHEET PLOT
set wr_singlescale
set wr_vecnames
wrdata cycle_waves.txt v(vdd) v(rst_n) v(xdut.cmp_ok) v(xdut.ref_ok)
.endc
.end
