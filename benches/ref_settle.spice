* REFERENCE START-UP ALLOWANCE OF GALVOLTWATCH
* The reference settles within 1% in 20 us of a supply step (startup bench,
* slow corner 19.1 us); whole-circuit benches hold the supply this long after
* power-up before they sweep it. A bench parameter, kept out of the product
* netlist; benches/retarget.py puts benches/ref_settle_ret.spice in its place.
.param ref_settle = 20u
