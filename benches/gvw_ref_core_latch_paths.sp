gvw_ref_core supply paths inside the operating range
* The reference's latched state (VG near VSS, VREF near VDD) exists only below
* about 0.9 V at the slow corner. Here the supply powers up to the corner's
* supply in 1 us and then moves only inside the operating range (1.14 to
* 1.32 V, 0.95 {vnom} to {vtop}), on 100 ns and 1 us
* edges, a slow ramp and a ringing settle, and the time that VREF spends in the
* latched state after the power-up has settled is printed.
* BLOCKS
xcore VDD 0 vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota VDD 0 vb va vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
* Power-up to {vdd}, then steps between the range's ends.
.param low = {0.95*vnom}
.param middle = {(low + vtop)/2}
vsupply supply 0 pwl(0 0 1u {vdd} 30u {vdd} 31u {vtop} 50u {vtop} 50.1u {low} 70u {low} 70.1u {vtop} 90u {vtop}
+ 91u {low} 110u {low} 111u {vtop} 130u {vtop} 190u {low} 200u {low} 200.1u {vtop} 200.6u {low} 201.1u {vtop}
+ 201.6u {low} 202.1u {vtop} 202.6u {low} 203.1u {middle} 230u {middle})
rsupply supply VDD 10

.control
save v(VDD) v(vref)
tran 50n 230u

let latched = v(vref) gt (0.5*v(VDD) + 0.2)
meas tran latched_us integ latched from=30u to=230u
let latched_time = 1e6*latched_us
meas tran vref_low min v(vref) from=40u to=230u
meas tran vref_high max v(vref) from=40u to=230u
let swing = 1000*(vref_high - vref_low)
echo "latched_us = $&latched_time"
echo "vref_swing_mv = $&swing"
.endc
.end
