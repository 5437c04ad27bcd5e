model bench: reference core resistors at 10 mV, 0.9 V variant
.include "<<header>>"
.include "<<netlist>>"

* The mirror is off and the HBTs conduct nothing at 10 mV, so each source
* reads its own string. M3 is off, so vvref reads the part of R3 below VREF's
* tap. VAS and VBS are left open and give the taps' ratios. vq8 reaches the
* core's inner node by its hierarchical name.
xcore 0 0 0 va vb vas vbs vref 0 0 0 0 gvw_ref_core_ret
vva va 0 10m
vvb vb 0 10m
vvref vref 0 10m
vq8 xcore.vq8 0 0
.option sparse

.control
op
let r2a_ohm = -10m/i(vva)
let r1_ohm = 10m/i(vq8)
let r2b_ohm = -10m/(i(vvb) + i(vq8))
let r3_ohm = -10m/i(vvref)
let tap_a = v(vas)/10m
let tap_b = v(vbs)/10m
print r1_ohm
print r2a_ohm
print r2b_ohm
print r3_ohm
print tap_a
print tap_b
echo "model bench: resistors done"
.endc
.end
