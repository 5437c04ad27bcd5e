gvw_startup_ret: REF_OK's trip against supply on a slow ramp
* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota VDD 0 vbs vas vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
* 0 V to {vdd} at 2 mV/us, slow against the start-up, so REF_OK rises at the
* supply where the sense trips. Below 0.3 V REF_OK follows the supply, so
* the search starts there. The sense copy's headroom is read again where the
* supply crosses the middle of the span from {vfloor} to {vnom}, at the rising
* threshold.
.param t_top = {vdd/2e3}
.csparam t_end = {t_top + 20u}
.csparam t_from = 150u
.csparam rising_level = {vfloor + 0.5*(vnom - vfloor)}
vsup sup 0 pwl(0 0 {t_top} {vdd} {t_top + 20u} {vdd})
rsup sup VDD 10
.save v(VDD) v(ref_ok) v(ib_su) v(vref)

.control
tran 200n $&t_end
let half = 0.5*v(VDD)
meas tran t_refok when v(ref_ok)=half rise=1 from=$&t_from
meas tran refok_supply_v find v(VDD) at=t_refok
meas tran isense_v find v(ib_su) at=t_refok
meas tran vref_at_refok_v find v(vref) at=t_refok
let sense_headroom = refok_supply_v - isense_v
echo "sense_headroom_v = $&sense_headroom"
meas tran t_rising when v(VDD)=$&rising_level rise=1
meas tran isense_rising_v find v(ib_su) at=t_rising
let rising_headroom = $&rising_level - isense_rising_v
echo "sense_headroom_rising_v = $&rising_headroom"
.endc
.end
