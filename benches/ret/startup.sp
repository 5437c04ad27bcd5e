startup: reference power-up from a 1 us supply step, 0.9 V variant
* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp_s ib_tmr ib_su gvw_ref_core_ret
xota VDD 0 vbs vas vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* NEXT STAGES
vmcmp ib_cmp_s ib_cmp dc 0
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1
xw_vg vg 0 cparasitic C=25f
xw_va va 0 cparasitic C=10f
xw_vb vb 0 cparasitic C=10f
xw_vas vas 0 cparasitic C=10f
xw_vbs vbs 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f
xw_ib_ota ib_ota 0 cparasitic C=8f
xw_ib_cmp ib_cmp 0 cparasitic C=15f
xw_ib_tmr ib_tmr 0 cparasitic C=15f
xw_ib_su ib_su 0 cparasitic C=8f
xw_ota_mir ota_mir 0 cparasitic C=8f
xw_ref_ok ref_ok 0 cparasitic C=8f

* SUPPLY STEP
vstep sup 0 pwl(0 0 1u {vdd})
rsup sup VDD 10

.save v(vref) v(ref_ok) v(VDD) i(vmcmp)
.tran 20n 120u

.control
run
meas tran vref_final avg v(vref) from=100u to=120u
meas tran ibias_final avg i(vmcmp) from=100u to=120u
let err = abs(v(vref)/vref_final - 1)
meas tran t_settle when err=0.01 fall=last
meas tran t_refok when v(ref_ok)=0.6 rise=1
meas tran ib_at_refok find i(vmcmp) at=t_refok
let settle_us = t_settle*1e6
let refok_us = t_refok*1e6
let refok_share_pct = 100*ib_at_refok/ibias_final
let ib_cmp_na = ibias_final*1e9
echo "settle_us = $&settle_us"
echo "refok_us = $&refok_us"
echo "refok_share_pct = $&refok_share_pct"
echo "vref_v = $&vref_final"
echo "ib_cmp_na = $&ib_cmp_na"
.endc
.end
