galvoltwatch headroom of the reference and the comparator, nominal supply down to {vdd}, 0.9 V variant
* The reference and the comparator are wired as at the top level, with the
* comparator's positive input driven from VREF through a small offset source.

* REFERENCE AND LOADS
xcore vdd 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota vdd 0 vbs vas vg ib_ota ota_mir gvw_ota
xstartup vdd 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret
xtimer vdd 0 ib_tmr run_low done empty gvw_timer
rrun run_low 0 10k

* COMPARATOR
xcmp vdd 0 tap vref ib_cmp cmp_ok gvw_cmp
vdiff tap_src vref pwl(0 -3m 100u -3m 130u 3m 132u -3m 170u -3m 200u 3m)
rtap tap_src tap 10k
xload cmp_load cmp_ok vdd 0 sg13g2_inv_1

* SUPPLY
* The variant's reference settles in up to 54 us after power-up (startup bench),
* so every time here is 60 us later than in galvoltwatch's deck.
* The supply comes down from {vnom} to {vdd} in a transient, because the
* reference has a second, latched operating point at low supply (VG near VSS,
* VREF near VDD) that a fresh operating point at {vdd} can land in. The input
* ramps at 0.2 mV/us, so a comparator delay near 0.5 us moves each trip by
* about 0.1 mV, alike at both supplies.
vsupply supply 0 pwl(0 0 1u {vnom} 132u {vnom} 142u {vdd})
rsupply supply vdd 10

.control
save v(vref) v(cmp_ok) v(vdd) v(tap)
tran 50n 200u

let half = 0.5*v(vdd)
let diff = v(tap) - v(vref)
meas tran vref_high find v(vref) at=99u
meas tran t_high when v(cmp_ok)=half rise=1 from=100u to=130u
meas tran trip_high find diff at=$&t_high
meas tran vref_low find v(vref) at=169u
meas tran t_low when v(cmp_ok)=half rise=1 from=170u to=200u
meas tran trip_low find diff at=$&t_low

let vref_shift = 1000*abs(vref_high - vref_low)
let cmp_shift = 1000*abs(trip_high - trip_low)
echo "vref_shift_mv = $&vref_shift"
echo "cmp_shift_mv = $&cmp_shift"
.endc
.end
