gvw_ota in the variant's reference loop: every device's drain-source voltage at {vdd}
* Run at slow with --at vdd=0.72 and at fast with --at vdd=0.99.

* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota VDD 0 vbs vas vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
* Up to {vnom} and settled, then to {vdd} at 1 mV/us and held for 20 us.
.param t_move = {100u + abs(vnom - vdd)/1e3}
.csparam t_read = {t_move + 19u}
.csparam t_end = {t_move + 20u}
vsup sup 0 pwl(0 0 1u {vnom} 100u {vnom} {t_move} {vdd} {t_move + 20u} {vdd})
rsup sup VDD 10
.save v(VDD) v(vg) v(va) v(vb) v(vas) v(vbs) v(ib_ota) v(ota_mir) v(xota.tail) v(xota.lgate)
+ v(xota.mn1_1) v(xota.mn1_2) v(xota.mn1_3) v(xota.mn2_1) v(xota.mn2_2) v(xota.mn2_3)
+ v(xota.mp1_1) v(xota.mp2_1) v(xota.stail) v(xota.smir)

.control
tran 200n $&t_end
let vdd_now = v(VDD)
let mn1a = v(xota.lgate) - v(xota.mn1_1)
let mn1b = v(xota.mn1_1) - v(xota.mn1_2)
let mn1c = v(xota.mn1_2) - v(xota.mn1_3)
let mn1d = v(xota.mn1_3) - v(xota.tail)
let mn2a = v(vg) - v(xota.mn2_1)
let mn2b = v(xota.mn2_1) - v(xota.mn2_2)
let mn2c = v(xota.mn2_2) - v(xota.mn2_3)
let mn2d = v(xota.mn2_3) - v(xota.tail)
let mp1a = v(VDD) - v(xota.mp1_1)
let mp1b = v(xota.mp1_1) - v(xota.lgate)
let mp2a = v(VDD) - v(xota.mp2_1)
let mp2b = v(xota.mp2_1) - v(vg)
let mn3 = v(xota.tail)
let mn4 = v(ib_ota)
let mn5 = v(xota.stail)
let pair_inputs = v(vbs)
meas tran vdd_v find vdd_now at=$&t_read
meas tran mn1a_vds_v find mn1a at=$&t_read
meas tran mn1b_vds_v find mn1b at=$&t_read
meas tran mn1c_vds_v find mn1c at=$&t_read
meas tran mn1d_vds_v find mn1d at=$&t_read
meas tran mn2a_vds_v find mn2a at=$&t_read
meas tran mn2b_vds_v find mn2b at=$&t_read
meas tran mn2c_vds_v find mn2c at=$&t_read
meas tran mn2d_vds_v find mn2d at=$&t_read
meas tran mp1a_vsd_v find mp1a at=$&t_read
meas tran mp1b_vsd_v find mp1b at=$&t_read
meas tran mp2a_vsd_v find mp2a at=$&t_read
meas tran mp2b_vsd_v find mp2b at=$&t_read
meas tran mn3_tail_vds_v find mn3 at=$&t_read
meas tran mn4_vds_v find mn4 at=$&t_read
meas tran mn5_vds_v find mn5 at=$&t_read
meas tran input_cm_v find pair_inputs at=$&t_read
meas tran vg_v find v(vg) at=$&t_read
let va_less_vb = 1000*(v(va) - v(vb))
meas tran va_less_vb_mv find va_less_vb at=$&t_read
.endc
.end
