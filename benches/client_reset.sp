galvoltwatch client reset synchroniser through power-up, release, brown-out and recovery
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* The supply rises at the slope of {vnom} in 50 us to the corner's supply {vdd}.
* The part is released by 90 us at every corner, so the brown-out at 150 us
* (1 us down to {vfloor}, 20 us there, 1 us back) finds it settled, and the
* second release is over by 220 us.
.param t_brown = 150u
vsupply supply 0 pwl(0 0 {50u*vdd/vnom} {vdd} {t_brown} {vdd} {t_brown + 1u} {vfloor}
+ {t_brown + 21u} {vfloor} {t_brown + 22u} {vdd})
rsupply supply vdd 10
.csparam brown_start = {t_brown}
.csparam brown_end = {t_brown + 22u}
.csparam period = 500n

* CLOCK
* 2 MHz from t = 0, scaled to VDD and buffered on it. A clock of full swing on
* a buffer fed from 0.4 V drove the buffer's output above VDD.
vphase phase 0 pulse(0 1 100n 1n 1n 249n 500n)
bclock clock_src 0 v = v(phase)*v(vdd)
xclock clock clock_src vdd 0 sg13g2_buf_1

* SYNCHRONISER
xsync1 sync1 sync1_n clock vdd rst_n vdd 0 sg13g2_dfrbp_1
xsync2 sync sync_n clock sync1 rst_n vdd 0 sg13g2_dfrbp_1
xsync_load sync_load sync vdd 0 sg13g2_buf_1

.control
save v(vdd) v(rst_n) v(sync)
tran 20n 230u

* POWER-UP
meas tran t_half_volt when v(vdd)=0.5 rise=1
let half = 0.5*v(vdd)
let tenth = 0.1*v(vdd)
meas tran t_release when v(rst_n)=half rise=1 from=$&t_half_volt
let sync_share = 100*v(sync)/(abs(v(vdd))+1e-9)
let rstn_share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
meas tran sync_peak max sync_share from=$&t_half_volt to=$&t_release
let t_before = t_release - 100n
meas tran rstn_peak max rstn_share from=$&t_half_volt to=$&t_before
meas tran t_sync_high when v(sync)=half rise=1 from=$&t_release
let high_clocks = (t_sync_high - t_release)/period
let release_us = t_release*1e6

* BROWN-OUT
meas tran t_sync_low when v(sync)=tenth fall=1 from=$&brown_start
let low_us = (t_sync_low - brown_start)*1e6

* RECOVERY
meas tran t_release_again when v(rst_n)=half rise=1 from=$&brown_end
meas tran t_sync_again when v(sync)=half rise=1 from=$&t_release_again
let again_clocks = (t_sync_again - t_release_again)/period

echo "sync_low_pct = $&sync_peak"
echo "rstn_low_pct = $&rstn_peak"
echo "release_us = $&release_us"
echo "sync_high_clocks = $&high_clocks"
echo "sync_low_us = $&low_us"
echo "recovery_high_clocks = $&again_clocks"
.endc
.end
