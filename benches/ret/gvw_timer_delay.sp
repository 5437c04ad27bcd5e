gvw_timer release delay, trip level and empty detector at half the bias


* SUPPLY
vsupply VDD 0 {vdd}

* BIAS MIRROR
* The reference current follows the corner through the temperature: slow is
* run at -40 C and fast at 85 C, where rhigh sets IBIAS at 1/1.45 and 1.3 of
* the typical 12 nA, half of galvoltwatch's IB_TMR.
bref ib_ref 0 i = 12n * (temper < 0 ? 1/1.45 : (temper > 50 ? 1.3 : 1))
xmref ib_ref ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcopy ibias ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RUN STIMULUS
vrun run_src 0 pwl(0 0 1u 0 1.01u {vdd} 70u {vdd} 70.01u 0)
rrun run_src run 10k

* DEVICE UNDER TEST
xtimer VDD 0 ibias run done empty gvw_timer
xw_ibias ibias 0 cparasitic C=15f
xw_run run 0 cparasitic C=10f
xw_done done 0 cparasitic C=8f
xw_empty empty 0 cparasitic C=5f

* NEXT STAGE
xload VDD 0 VDD VDD done empty 0 load_run load_hys load_rstn gvw_rst

.control
save v(vdd) v(run) v(done) v(empty) v(ibias) v(xtimer.ramp) v(xtimer.trip)
tran 10n 80u
let half = v(vdd)[0] / 2
meas tran t_run when v(run)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let delay = (t_done - t_run) * 1e6
echo "delay_us = $&delay"
meas tran ramp_done find v(xtimer.ramp) when v(done)=$&half rise=1
meas tran trip_done find v(xtimer.trip) when v(done)=$&half rise=1
let trip_mv = trip_done * 1000
let overdrive_mv = (ramp_done - trip_done) * 1000
echo "trip_mv = $&trip_mv"
echo "overdrive_mv = $&overdrive_mv"
meas tran t_hold when v(run)=$&half fall=1
meas tran t_empty when v(empty)=$&half rise=1 from=$&t_hold
meas tran v_restart find v(xtimer.ramp) when v(empty)=$&half rise=1 from=$&t_hold
meas tran t_emptied when v(xtimer.ramp)=10m fall=1 from=$&t_hold
let discharge_ns = (t_emptied - t_hold) * 1e9
echo "discharge_ns = $&discharge_ns"
let empty_ns = (t_empty - t_hold) * 1e9
let restart_mv = v_restart * 1000
echo "empty_ns = $&empty_ns"
echo "restart_mv = $&restart_mv"
.endc
.end
