model bench: reference loop at the trip supply, 0.9 V variant
.include "<<header>>"
.include "<<netlist>>"

<<loop>>

* The header's KLU solver refuses .noise, so this deck runs on the sparse
* solver. The operating point keeps reltol 1e-4, as in the refloop bench,
* because at 1e-5 the slow corner converged off regulation.
.option sparse reltol=1e-4

.control
op
let vref_v = v(vref)
let vbe1_v = v(va)
let vq8_v = v(xcore.vq8)
let vb_v = v(vb)
let ota_offset_mv = 1000*(v(vas) - v(vbs))
let gate_drop_v = v(vdd) - v(vg)
let ib_cmp_a = i(vicmp)
<<gm_over_id>>
print vref_v
print vbe1_v
print vq8_v
print vb_v
print ota_offset_mv
print gate_drop_v
print ib_cmp_a

* OTA OFFSET GAIN
* A sweep, so the second point starts from the first. A fresh operating point
* with vos at 1 mV failed at the fast corner through every gmin and source step.
dc vos 0 1m 1m
let vref_ota_v = v(vref)[1]
print vref_ota_v

* NOISE OF VREF
noise v(vref) vsup dec <<points>> <<fstart>> <<fstop>>
setplot previous
set wr_singlescale
set wr_vecnames
wrdata <<dir>>/vref_noise.txt onoise_spectrum
echo "model bench: reference done"
.endc
.end
