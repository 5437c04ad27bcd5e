model bench: reference core resistors at 10 mV
.include "<<header>>"
.include "<<netlist>>"

* The mirror is off and the HBTs conduct nothing at 10 mV, so each source
* reads its own string. vq8 reaches the core's inner node by its
* hierarchical name.
xcore 0 0 0 va vb vref 0 0 0 0 gvw_ref_core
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
print r1_ohm
print r2a_ohm
print r2b_ohm
print r3_ohm
echo "model bench: resistors done"
.endc
.end
