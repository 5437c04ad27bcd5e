model bench: divider and comparator at the falling trip
.include "<<header>>"
.include "<<netlist>>"

* THRESHOLD PATH
* The divider has a supply of its own (vsup), so that a sweep or a noise
* input there moves only the tap. The comparator runs at the trip supply with
* VREF and its bias current from the reference deck, both ideal.
vsup vdiv 0 dc <<vtrip>> ac 1
vcmp vdd 0 <<vtrip>>
vref vref 0 <<vref>>
ibias vdd ib <<ibias>>
xdiv vdiv 0 0 0 vdiv 0 0 0 tap <<divider>>
xw_tap tap 0 cparasitic C=10f
xcmp vdd 0 tap vref ib cmp_ok gvw_cmp

* COMPARATOR ALONE
* A second copy, its positive input from a noiseless source at the tap's
* voltage, gives the comparator's own noise and its bandwidth.
ibias_alone vdd ib_alone <<ibias>>
vtap_alone tap_alone 0 dc 0.5 ac 0
xcmp_alone vdd 0 tap_alone vref ib_alone out_alone gvw_cmp

.option sparse

.control
op
let k4_op = v(tap)/v(vdiv)
let centre = <<vref>>/k4_op
let sweep_high = centre + 0.04
let sweep_low = centre - 0.04
dc vsup $&sweep_high $&sweep_low -0.1m
let cmp_half = 0.5*<<vtrip>>
meas dc vtrip_path when v(cmp_ok)=cmp_half fall=1
print vtrip_path

* AT THE TRIP
alter vsup dc = $&vtrip_path
op
let k4 = v(tap)/v(vdiv)
let tap_v = v(tap)
print k4
print tap_v
alter vtap_alone dc = $&tap_v
op
let stage1_v = v(xcmp.stage1)
let stage1_alone_v = v(xcmp_alone.stage1)
print stage1_v
print stage1_alone_v
<<gm_over_id>>

set wr_singlescale
set wr_vecnames

* TRANSFERS TO THE FIRST STAGE
* Both inputs carry ac 1, and the two copies share only ideal sources, so one run
* gives both transfers.
alter vtap_alone ac = 1
ac dec <<points>> <<fstart>> <<fstop>>
let from_supply = mag(v(xcmp.stage1))
let alone = mag(v(xcmp_alone.stage1))
wrdata <<dir>>/gain_supply.txt from_supply
wrdata <<dir>>/gain_alone.txt alone

* NOISE AT THE FIRST STAGE
noise v(xcmp.stage1) vsup dec <<points>> <<fstart>> <<fstop>>
setplot previous
wrdata <<dir>>/path_noise.txt onoise_spectrum
noise v(xcmp_alone.stage1) vtap_alone dec <<points>> <<fstart>> <<fstop>>
setplot previous
wrdata <<dir>>/cmp_noise.txt onoise_spectrum
echo "model bench: path done"
.endc
.end
