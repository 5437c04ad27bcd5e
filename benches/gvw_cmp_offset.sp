gvw_cmp input-referred trip offset

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
ibias VDD ib 0.12u

* INPUTS
vinn inn 0 0.5
vinp inp 0 0.5

* DUT
xdut VDD 0 inp inn ib out gvw_cmp
ehalf half 0 VDD 0 0.5

* The sweep runs at reltol 1e-4, because at 1e-5 the operating point at tt and
* fast fell back to gmin and source stepping.
.option reltol=1e-4
.control
save v(out) v(half) v(inp) v(inn)
dc vinp 0.49 0.51 10u
meas dc vtrip when v(out)=v(half) cross=1
meas dc vneg find v(inn) at=0.5
let trip = (vtrip - vneg)*1000
echo "trip_offset_mv = $&trip"
.endc
.end
