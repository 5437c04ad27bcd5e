gvw_cmp delay from the tap crossing to OUT at the retention variant's levels

* SUPPLY
vsup VDD 0 {vdd}

* NOMINAL BIAS
ibias pbias 0 0.09u
xpd pbias pbias VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc ib pbias VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_ib ib 0 cparasitic C=15f

* CORNER BIAS
* The core sets its current with rhigh, so the scaled copy is 0.1 V across an
* rhigh of 1.11 MOhm (tt, 27 C), 0.09 uA. It follows the resistor corner and
* temperature.
vrsense rtop 0 0.1
xrsense rtop rbot 0 rhigh w=1u l=751.2u m=1 b=0
vrmeas rbot 0 0
fscale pscaled 0 vrmeas 1
xpds pscaled pscaled VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcs ibs pscaled VDD VDD sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_ibs ibs 0 cparasitic C=15f

* SUPPLY FALL
* VDD falls from {vnom} to {vfloor} in 1 us, and the tap follows it as the code-4
* tap of the divider would.
vfall VDDF 0 pwl(0 {vnom} 8u {vnom} 9u {vfloor} 20u {vfloor})
fscalef pfall 0 vrmeas 1
xpdf pfall pfall VDDF VDDF sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcf ibf pfall VDDF VDDF sg13_lv_pmos w=4u l=10u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw_ibf ibf 0 cparasitic C=15f
etapf srcf 0 VDDF 0 0.5063
rtapf srcf inpf 800k
xw_tapf inpf 0 cparasitic C=10f
rreff ref innf 3.3meg
creff innf 0 0.6p

* INPUTS
* The tap ramps down at 0.12 V/us from 20 mV above VREF and back up after 4 us.
vref ref 0 0.4
rref ref inn 3.3meg
cref inn 0 0.6p
vtap src 0 pwl(0 0.42 8u 0.42 9u 0.30 13u 0.30 14u 0.42 20u 0.42)
rtap src inp 800k
xw_tap inp 0 cparasitic C=10f

* DEVICES UNDER TEST
xdut VDD 0 inp inn ib out gvw_cmp
xw_out out 0 cparasitic C=8f
xload nout out VDD VDD 0 sg13g2_nand2_1
xduts VDD 0 inp inn ibs outs gvw_cmp
xw_outs outs 0 cparasitic C=8f
xloads nouts outs VDD VDD 0 sg13g2_nand2_1
xdutf VDDF 0 inpf innf ibf outf gvw_cmp
xw_outf outf 0 cparasitic C=8f
xloadf noutf outf VDDF VDDF 0 sg13g2_nand2_1
ehalf half 0 VDD 0 0.5
ehalff halff 0 VDDF 0 0.5

.tran 5n 20u
.control
save v(out) v(outs) v(outf) v(half) v(halff) v(inp) v(inn) v(inpf) v(innf) i(vrmeas)
run
meas tran t_cross when v(inp)=v(inn) fall=1
meas tran t_out when v(out)=v(half) fall=1
meas tran t_outs when v(outs)=v(half) fall=1
meas tran t_crossf when v(inpf)=v(innf) fall=1
meas tran t_outf when v(outf)=v(halff) fall=1
meas tran t_cross_up when v(inp)=v(inn) rise=1
meas tran t_out_up when v(out)=v(half) rise=1
meas tran i_scaled avg i(vrmeas) from=7u to=8u
let delay = (t_out - t_cross)*1e6
let delay_scaled = (t_outs - t_cross)*1e6
let delay_fall = (t_outf - t_crossf)*1e6
let release = (t_out_up - t_cross_up)*1e6
let ib_scaled = i_scaled*1e6
echo "delay_us = $&delay"
echo "delay_scaled_us = $&delay_scaled"
echo "delay_supply_fall_us = $&delay_fall"
echo "release_us = $&release"
echo "ibias_scaled_ua = $&ib_scaled"
.endc
.end
