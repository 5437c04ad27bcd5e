gvw_ref_core_vbe_spread: one npn13G2 unit at 3.5 nA
* The core's unit runs at about 3.5 nA. One diode-connected unit under the kit's
* mismatch models: the spread of its VBE over the samples is the per-unit error
* that the offset budget carries through Q1 (32 units) and Q8 (256 units).
* It has no supply: the current source alone biases it.
ic 0 c dc 3.5n
xq c c 0 0 npn13G2 Nx=1 selft=0
.control
op
let vbe_mv = 1000*v(c)
echo "vbe_mv = $&vbe_mv"
.endc
.end
