gvw_atb_ret leakage off and resistance on, VREF at 0.400 V

* THREE SWITCHES
* Each VREF is held at 0.4 V by a source, so its current is what the switch
* takes from R3 in the circuit. Off, the pad is driven to each rail in turn;
* on, 10 mV is put across the switch, and with the pad on VREF itself, what
* the switch leaks into VREF is left.
vsup VDD 0 {vdd}
vref_low ref_low 0 0.4
vref_high ref_high 0 0.4
vref_on ref_on 0 0.4
vpad_on pad_on 0 0.39
vref_leak ref_leak 0 0.4
xoff_low VDD 0 ref_low 0 0 gvw_atb_ret
xoff_high VDD 0 ref_high 0 VDD gvw_atb_ret
xon VDD 0 ref_on VDD pad_on gvw_atb_ret
xon_leak VDD 0 ref_leak VDD ref_leak gvw_atb_ret

.control
op
let leak = max(abs(i(vref_low)), abs(i(vref_high)))*1e12
let ron = 0.01/abs(i(vpad_on))/1000
let leak_on = abs(i(vref_leak))*1e12
echo "leak_off_pa = $&leak"
echo "leak_on_pa = $&leak_on"
echo "ron_kohm = $&ron"
.endc
.end
