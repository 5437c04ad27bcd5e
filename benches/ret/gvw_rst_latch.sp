gvw_rst reset latch with gvw_timer, release and short-pulse cases, 0.9 V variant

* SUPPLY
* The blocks have their own source so that their current can be read.
vsupply VDD 0 {vdd}
vblocks VDD vdd_blocks 0

* BIAS MIRROR
* The reference current follows the corner through the temperature: slow is
* run at -40 C and fast at 85 C, where rhigh sets IBIAS at 1/1.45 and 1.3 of
* the typical 12 nA that gvw_ref_core_ret gives the timer.
bref ib_ref 0 i = 12n * (temper < 0 ? 1/1.45 : (temper > 50 ? 1.3 : 1))
xmref ib_ref ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcopy ibias ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUTS
* Edge times are set in the control section from the delay of a first run.
vcmp cmp_src 0 pwl(0 0 1u 0)
rcmp cmp_src cmp_ok 20k
vref ref_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
rref ref_src ref_ok 20k

* DEVICES UNDER TEST
xtimer vdd_blocks 0 ibias run done empty gvw_timer
xrst vdd_blocks 0 cmp_ok ref_ok done empty 0 run hys rst_n gvw_rst
xload rst_n_buf rst_n VDD 0 sg13g2_buf_1

* WIRE LOADS
xw_ibias ibias 0 cparasitic C=15f
xw_cmp_ok cmp_ok 0 cparasitic C=8f
xw_ref_ok ref_ok 0 cparasitic C=8f
xw_done done 0 cparasitic C=8f
xw_empty empty 0 cparasitic C=5f
xw_run run 0 cparasitic C=10f
xw_hys hys 0 cparasitic C=15f
xw_rst_n rst_n 0 cparasitic C=20f

.control
save v(vdd) v(cmp_ok) v(rst_n) v(ibias) i(vblocks)
op
let vsup = v(vdd)
let half = vsup / 2
let low_level = vsup / 10

* FIRST DELAY
let t_release = 2u
let t1 = t_release + 1n
alter @vcmp[pwl] = [ 0 0 $&t_release 0 $&t1 $&vsup ]
set vsup_value = $&vsup
set half_value = $&half
set low_level_value = $&low_level
tran 20n 50u
let vsup = $vsup_value
let half = $half_value
let low_level = $low_level_value
meas tran in_0 when v(cmp_ok)=$&half rise=1
meas tran out_0 when v(rst_n)=$&half rise=1
let delay = out_0 - in_0

* EVENT TIMES
let t_release = 2u
let t_fall = t_release + delay + 30u
let t_rise = t_fall + 2u
let t_pulse_a = t_rise + 0.9 * delay
let t_pulse_b = t_pulse_a + delay + 5u
let t_stop = t_pulse_b + 1.4 * delay
let t1 = t_release + 1n
let t2 = t_fall + 1n
let t3 = t_rise + 1n
let t4 = t_pulse_a + 1n
let t5 = t_pulse_a + 6n
let t6 = t_pulse_a + 7n
let t7 = t_pulse_b + 1n
let t8 = t_pulse_b + 6n
let t9 = t_pulse_b + 7n
alter @vcmp[pwl] = [ 0 0 $&t_release 0 $&t1 $&vsup $&t_fall $&vsup $&t2 0 $&t_rise 0 $&t3 $&vsup $&t_pulse_a $&vsup $&t4 0 $&t5 0 $&t6 $&vsup $&t_pulse_b $&vsup $&t7 0 $&t8 0 $&t9 $&vsup ]
set t_fall_value = $&t_fall
set t_pulse_a_value = $&t_pulse_a
set t_pulse_b_value = $&t_pulse_b
set t_stop_value = $&t_stop
tran 20n $&t_stop
let half = $half_value
let low_level = $low_level_value
let t_fall = $t_fall_value
let t_pulse_a = $t_pulse_a_value
let t_pulse_b = $t_pulse_b_value
let t_stop = $t_stop_value

* FIRST RELEASE
meas tran in_1 when v(cmp_ok)=$&half rise=1
meas tran out_1 when v(rst_n)=$&half rise=1
let release_1 = (out_1 - in_1) * 1e6
echo "release_us = $&release_1"

* CURRENT AFTER RELEASE
let idd_from = t_fall - 3u
meas tran idd_avg avg i(vblocks) from=$&idd_from to=$&t_fall
let idd_na = idd_avg * 1e9
echo "idd_na = $&idd_na"

* ASSERTION ON A LONG LOW
meas tran assert_at when v(rst_n)=$&low_level fall=1
let assert_ns = (assert_at - t_fall) * 1e9
echo "assert_ns = $&assert_ns"

* PULSE LATE IN A DELAY
meas tran in_2 when v(cmp_ok)=$&half rise=3
meas tran out_2 when v(rst_n)=$&half rise=2
let release_2 = (out_2 - in_2) * 1e6
echo "release_pulse_delay_us = $&release_2"

* PULSE AFTER RELEASE
meas tran in_3 when v(cmp_ok)=$&half rise=4
meas tran low_3 min v(rst_n) from=$&t_pulse_b to=$&t_stop
meas tran out_3 when v(rst_n)=$&half rise=3
let release_3 = (out_3 - in_3) * 1e6
echo "release_pulse_after_us = $&release_3"

* EVENTS
let events = 0
if release_1 >= 10 & release_1 <= 40
  let events = events + 1
end
if assert_ns > 0 & assert_ns < 1000
  let events = events + 1
end
if release_2 >= 10 & release_2 <= 40 & in_2 > t_pulse_a
  let events = events + 1
end
if release_3 >= 10 & release_3 <= 40 & low_3 < low_level
  let events = events + 1
end
echo "events_ok = $&events"
.endc
.end
