* REFERENCE START-UP ALLOWANCE OF GALVOLTWATCH_RET
* The reference settles within 1% in 32 to 54 us of a supply step (startup
* bench); whole-circuit benches hold the supply this long after power-up before
* they sweep it. A bench parameter, kept out of the product netlist.
.param ref_settle = 70u
