model bench: sensitivity of VREF to each device's mismatch, 0.9 V variant
.global gvw_step
.include "<<header>>"
.include "<<netlist>>"

<<loop>>

* SENSITIVITIES
* The netlist carries a step source on each device, live at one point of the
* sweep of gvw_step, so every point starts from the one before and its VREF
* differs from the first by that device's own step. The sweep runs on the
* sparse solver: on KLU its first operating point at the fast corner failed
* through every gmin and source step, with the stepped gates unhinted.
vstep gvw_step 0 0
.option sparse reltol=1e-4

.control
dc vstep 0 <<points>> 1
set wr_singlescale
set wr_vecnames
wrdata <<dir>>/mismatch_sweep.txt v(vref)
echo "model bench: mismatch done"
.endc
.end
