model bench: reference loop at the trip supply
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
let ota_offset_mv = 1000*(v(va) - v(vb))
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
alter vos dc=1m
op
let vref_ota_v = v(vref)
print vref_ota_v
alter vos dc=0

* NOISE OF VREF
noise v(vref) vsup dec <<points>> <<fstart>> <<fstop>>
setplot previous
set wr_singlescale
set wr_vecnames
wrdata <<dir>>/vref_noise.txt onoise_spectrum
echo "model bench: reference done"
.endc
.end
