headroom: reference against supply, ramped down from the top of the supply range
* BLOCKS
xcore VDD 0 vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota VDD 0 vb va vg ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup

* NEXT STAGES
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrefok_load ref_ok_n ref_ok VDD 0 sg13g2_inv_1

* SUPPLY
* Up to the corner supply, then to {vtop} to settle, then down to 0.80 V (0.6 of
* the span to {vnom} below {vfloor}) at 2 mV/us, which is slow against the
* loop's settling, so VREF follows the supply.
* A transient starts from the power-up itself, where an operating point could
* land in the core's other state.
.param bottom = {vfloor - 0.6*(vnom - vfloor)}
vsup sup 0 pwl(0 0 1u {vdd} 20u {vdd} 25u {vtop} 45u {vtop} 305u {bottom})
rsup sup VDD 10
.save v(VDD) v(vref)
.csparam nominal_supply = {vnom}
.csparam floor_supply = {vfloor}

.control
tran 100n 305u
meas tran t_hi when v(VDD)=$&nominal_supply fall=1
meas tran t_lo when v(VDD)=$&floor_supply fall=1
meas tran vref_hi find v(vref) at=t_hi
meas tran vref_lo find v(vref) at=t_lo
let shift = 1000*abs(vref_hi - vref_lo)
let dev = abs(v(vref) - vref_hi)
meas tran t_min when dev=3m cross=1 from=t_hi
meas tran vddmin find v(VDD) at=t_min
echo "vref_shift_mv = $&shift"
echo "vddmin_v = $&vddmin"
echo "vref_v = $&vref_hi"

.endc
.end
