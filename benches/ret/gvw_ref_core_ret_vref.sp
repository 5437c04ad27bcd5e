gvw_ref_core_ret_vref: VREF of the retention core, loop closed by an ideal error amplifier on the taps
* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret

* ERROR AMPLIFIER
* Gain 1000 from VBS - VAS, as the OTA reads the split. The output swings
* only from VDD - 1 V to VDD: an unbounded source finds a false solution with
* the gate far above VDD. The RC in its output only matters if the operating
* point falls back to a transient.
bamp amp_out 0 v = v(VDD) - 0.5 + 0.5*tanh(2000*(v(vbs) - v(vas)))
ramp amp_out vg 100k
camp vg VDD 10p

* NEXT STAGES
xotad ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsud ib_su ib_su 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

vsup VDD 0 {vdd}
.nodeset v(va)=0.55 v(vb)=0.55 v(vas)=0.41 v(vbs)=0.41 v(vg)={vdd-0.45} v(vref)=0.40

.control
op
let input_uv = 1e6*(v(vbs) - v(vas))
let gate_drop = v(VDD) - v(vg)
let supply_ua = -1e6*i(vsup)
* A solution far from the bandgap point (the amplifier railed, or the
* current collapsed) leaves VREF unprinted, so the row fails. M1's VSG is
* about 0.21 V at the fast corner, so the lower bound sits well below it.
if abs(input_uv) < 1000 & gate_drop > 0.1 & gate_drop < 0.8
  let vref_v = v(vref)
  echo "vref_v = $&vref_v"
end
echo "input_uv = $&input_uv"
echo "gate_drop_v = $&gate_drop"
echo "va_v = $&v(va)"
echo "supply_ua = $&supply_ua"
.endc
.end
