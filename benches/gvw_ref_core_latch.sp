gvw_ref_core low-supply latch, supply down below the range and back up
* Below about 0.98 V at the slow corner the reference has a second stable
* state: VG near VSS, the core and its self-biased OTA at high current, and the
* OTA's PMOS load out of headroom, so VREF sits near VDD. The supply falls from
* {vdd} to 0.80 V in 80 us and rises to {vtop} at 5 mV/us, and the highest
* supply at which VREF still sits in that state is printed (0 where it never
* does).
* BLOCKS
xcore VDD 0 vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota VDD 0 vb va vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
.param bottom = {vfloor - 0.6*(vnom - vfloor)}
vsupply supply 0 pwl(0 0 1u {vdd} 40u {vdd} 120u {bottom} 130u {bottom} 234u {vtop})
rsupply supply VDD 10

.control
save v(VDD) v(vref) v(ref_ok)
tran 50n 240u

let latched = v(vref) gt (0.5*v(VDD) + 0.2)
let held = v(VDD)*latched
meas tran latch_top max held from=130u to=240u
meas tran down_top max held from=40u to=130u
meas tran vref_start find v(vref) at=39u
echo "latched_above_v = $&latch_top"
echo "entered_below_v = $&down_top"
echo "vref_v = $&vref_start"
.endc
.end
