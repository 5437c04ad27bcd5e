galvoltwatch self-test on transistors, sequencer in d_cosim
.include spice/galvoltwatch.spice

* DEVICE UNDER TEST AT TRIM CODE 4
xdut vdd 0 rst_n trim0 trim1 trim2 st clk pass fail atb galvoltwatch
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 vdd 10k

* LOADS
xload rst_load rst_n vdd 0 sg13g2_buf_1
cwire rst_n 0 20f
catb atb 0 2p
cpass pass 0 10f
cfail fail 0 10f

* SUPPLY
* Up at 10 us and released by 45 us. The second test meets a fall to {vfloor}
* in 1 us at 208 us that lasts past its end, so the reset after it must come
* from the brown-out and not from TEST_HOLD.
vsupply supply 0 pwl(0 0 10u {vdd} 208u {vdd} 209u {vfloor} 249u {vfloor} 250u {vdd})
rsupply supply vdd 10
* The return is counted from the middle of the allowed rising thresholds (1.075 V).
.csparam return_level = {vfloor + 0.5*(vnom - vfloor)}
.csparam held_level = {0.1*vfloor}

* CLOCK AND REQUESTS
* Test 1 from 60 us with ST held 100 us, so that 2 pF on ATB can settle; test 2
* from 200 us through the fall; test 3 from 290 us with CMP_OK tied high, a
* comparator that cannot trip.
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
vst st 0 pwl(0 0 60u 0 60.01u {vdd} 160u {vdd} 160.01u 0 200u 0 200.01u {vdd} 240u {vdd} 240.01u 0
+ 290u 0 290.01u {vdd} 325u {vdd})
vstuck stuck 0 pwl(0 0 280u 0 281u 1)
sstuck vdd xdut.cmp_ok stuck 0 stuck_switch
.model stuck_switch sw vt=0.5 vh=0.1 ron=50 roff=1e13

.control
save v(vdd) v(rst_n) v(st) v(pass) v(fail) v(atb) v(xdut.vref) v(xdut.cmp_ok) v(xdut.ref_ok)
+ v(xdut.test_en) v(xdut.test_sel) v(xdut.test_hold) v(xdut.atb_en)
tran 100n 325u

let half = 0.5*v(vdd)
let low = 0.1*v(vdd)

* TEST 1, PASS AND THE TEST BUS
meas tran t_release when v(rst_n)=half rise=1
meas tran t_st1 when v(st)=half rise=1 from=50u
meas tran t_pass when v(pass)=half rise=1 from=$&t_st1
meas tran fail1 max v(fail) from=$&t_st1 to=160u
meas tran t_atb_on when v(xdut.atb_en)=half rise=1 from=$&t_st1
meas tran t_en_off when v(xdut.test_en)=half fall=1 from=$&t_st1
meas tran t_hold_on1 when v(xdut.test_hold)=half rise=1 from=$&t_st1
meas tran t_hold_off1 when v(xdut.test_hold)=half fall=1 from=160u
let t_held1 = t_hold_on1 + 0.5u
meas tran rstn_test1 max v(rst_n) from=$&t_held1 to=$&t_hold_off1
meas tran t_release1 when v(rst_n)=half rise=1 from=160u
let pass_cycles = (t_pass - t_st1)*1e6
let release1 = (t_release1 - t_hold_off1)*1e6

* The undisturbed VREF is taken before the test. The comparator's steps kick
* VREF by about 10 mV, which it recovers before ATB_EN rises.
let t_vref_before = t_st1 - 1u
meas tran vref_before find v(xdut.vref) at=$&t_vref_before
meas tran atb_end find v(atb) at=159.9u
meas tran vref_end find v(xdut.vref) at=159.9u
let atb_error = 1000*abs(atb_end - vref_before)
let vref_error = 1000*abs(vref_end - vref_before)
let bus_after_steps = (t_atb_on - t_en_off)*1e6

* TEST 2, A BROWN-OUT DURING THE TEST
meas tran t_st2 when v(st)=half rise=1 from=190u
meas tran t_hold_on2 when v(xdut.test_hold)=half rise=1 from=$&t_st2
meas tran t_hold_off2 when v(xdut.test_hold)=half fall=1 from=$&t_hold_on2
let t_held2 = t_hold_on2 + 0.5u
meas tran rstn_test2 max v(rst_n) from=$&t_held2 to=250u
meas tran t_back when v(vdd)=$&return_level rise=1 from=249u
meas tran t_release2 when v(rst_n)=half rise=1 from=240u
meas tran pass2 max v(pass) from=230u to=240u
let release2 = (t_release2 - t_back)*1e6
let held2 = (rstn_test2 lt held_level) and (t_hold_off2 lt 249u)
let brownout_reset = held2 and (release2 ge 10) and (release2 le 40)

* TEST 3, A COMPARATOR THAT CANNOT TRIP
meas tran t_st3 when v(st)=half rise=1 from=285u
meas tran t_hold_on3 when v(xdut.test_hold)=half rise=1 from=$&t_st3
let t_cleared3 = t_hold_on3 + 0.5u
meas tran t_fail when v(fail)=half rise=1 from=$&t_st3
meas tran pass3 max v(pass) from=$&t_cleared3 to=324u
let fail_cycles = (t_fail - t_st3)*1e6
let fail_seen = (fail_cycles le 64) and (pass3 lt 0.5)

echo "release_us = $&t_release"
echo "pass_cycles = $&pass_cycles"
echo "fail_during_pass_v = $&fail1"
echo "rstn_during_test_v = $&rstn_test1"
echo "pass_after_start_v = $&pass3"
echo "release_after_test_us = $&release1"
echo "bus_after_steps_us = $&bus_after_steps"
echo "vref_before_v = $&vref_before"
echo "atb_error_mv = $&atb_error"
echo "vref_error_mv = $&vref_error"
echo "rstn_during_fall_v = $&rstn_test2"
echo "pass_during_fall_v = $&pass2"
echo "release_after_fall_us = $&release2"
echo "brownout_reset = $&brownout_reset"
echo "fail_cycles = $&fail_cycles"
echo "fail_seen = $&fail_seen"

* WAVEFORMS FOR THE DATASHEET PLOT
set wr_singlescale
set wr_vecnames
wrdata selftest_waves.txt v(vdd) v(rst_n) v(st) v(pass) v(fail) v(atb) v(xdut.vref) v(xdut.test_en) v(xdut.test_sel) v(xdut.test_hold) v(xdut.atb_en)
.endc
.end
