gvw_ref_core_ret: M3's copy of M1 against supply, from {vnom} down to {vfloor}
* Device currents are read by their schematic names, so this deck runs with
* --schematic.

* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota VDD 0 vbs vas vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
* Up to {vnom}, settled for 80 us, then down to {vfloor} at 1 mV/us, slow
* against the loop, and held there.
.param t_fall = {100u + (vnom - vfloor)/1e3}
.csparam t_top = 99u
.csparam t_floor = {t_fall + 9u}
.csparam t_end = {t_fall + 10u}
vsup sup 0 pwl(0 0 1u {vnom} 100u {vnom} {t_fall} {vfloor} {t_fall + 10u} {vfloor})
rsup sup VDD 10
.save v(VDD) v(vref) v(va) v(xcore.r3top) @n.xcore.xm1.nsg13_lv_pmos[ids] @n.xcore.xm3.nsg13_lv_pmos[ids]

.control
tran 200n $&t_end
meas tran m1_top find @n.xcore.xm1.nsg13_lv_pmos[ids] at=$&t_top
meas tran m3_top find @n.xcore.xm3.nsg13_lv_pmos[ids] at=$&t_top
meas tran m1_floor find @n.xcore.xm1.nsg13_lv_pmos[ids] at=$&t_floor
meas tran m3_floor find @n.xcore.xm3.nsg13_lv_pmos[ids] at=$&t_floor
let ratio_top = m3_top/m1_top
let ratio_floor = m3_floor/m1_floor
meas tran vref_top find v(vref) at=$&t_top
meas tran vref_floor find v(vref) at=$&t_floor
meas tran va_floor find v(va) at=$&t_floor
meas tran r3top_floor find v(xcore.r3top) at=$&t_floor
let copy_error_pct = 100*(ratio_floor/ratio_top - 1)
let vref_shift_mv = 1000*(vref_floor - vref_top)

echo "copy_ratio_top = $&ratio_top"
echo "copy_ratio_floor = $&ratio_floor"
echo "copy_error_pct = $&copy_error_pct"
echo "vref_shift_mv = $&vref_shift_mv"
echo "va_floor_v = $&va_floor"
echo "r3top_floor_v = $&r3top_floor"
.endc
.end
