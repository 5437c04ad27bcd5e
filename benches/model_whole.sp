model bench: whole circuit, falling trip at trip code 4
.include "<<header>>"
.include "<<netlist>>"
.include "<<top>>"

* DEVICE UNDER TEST AT TRIM CODE 4
xdut vdd 0 rst_n trim0 trim1 trim2 0 0 pass fail atb <<top_cell>>
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 vdd 10k
cwire rst_n 0 20f

* SUPPLY
* Up to the top of the supply range and settled, then down at 2 mV/us from
* 30 mV above the model's threshold to 30 mV below it. Starting at the top, a
* part whose threshold lies above the corner's own supply still trips.
vsupply supply 0 pwl(0 0 <<t_up>> <<vtop>> <<t_hold>> <<vtop>> <<t_ramp>> <<vstart>> <<tend>> <<vstop>>)
rsupply supply vdd 10

.control
save v(vdd) v(xdut.cmp_ok) v(xdut.hys)
tran 100n <<tend>>
let cmp_half = 0.5*v(vdd)
meas tran t_fall when v(xdut.cmp_ok)=cmp_half fall=1 from=<<t_ramp>>
meas tran whole_vth_fall_v find v(vdd) at=$&t_fall
meas tran hys_at_trip_v find v(xdut.hys) at=$&t_fall
print whole_vth_fall_v
print hys_at_trip_v
echo "model bench: whole done"
.endc
.end
