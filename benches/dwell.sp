galvoltwatch supply dwells below the threshold, six levels
* Dwells of 100 us at 0.60 to 0.95 V (at {vfloor} = 0.95 V), first on a
* staircase up from a 5 us power-up into the lowest level, then, after a
* release at the corner's supply {vdd}, on a staircase down from a 1 us fall
* into the highest. Reset must hold through every dwell, whatever state the
* starved reference and comparator settle in.
.include spice/galvoltwatch.spice
.include benches/dut.spice

* LEVELS
.param level1 = {vfloor*0.60/0.95}
.param level2 = {vfloor*0.70/0.95}
.param level3 = {vfloor*0.80/0.95}
.param level4 = {vfloor*0.85/0.95}
.param level5 = {vfloor*0.90/0.95}
.param level6 = {vfloor}

* SUPPLY
* Each level is held 100 us and reached in 1 us from the one before.
vsupply supply 0 pwl(0 0 5u {level1} 105u {level1} 106u {level2} 206u {level2}
+ 207u {level3} 307u {level3} 308u {level4} 408u {level4} 409u {level5} 509u {level5}
+ 510u {level6} 610u {level6} 615u {vdd} 665u {vdd}
+ 666u {level6} 766u {level6} 767u {level5} 867u {level5} 868u {level4} 968u {level4}
+ 969u {level3} 1069u {level3} 1070u {level2} 1170u {level2} 1171u {level1} 1271u {level1})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n) v(xdut.ref_ok) v(xdut.cmp_ok) v(xdut.vref)
tran 100n 1271u

* Each level is read with the 1 us step into it. The falling staircase is read
* from 1 us after the fall from release, the 2 us assert time less the fall
* itself; RST_N before that is the brown-out bench's.
let share = 100*v(rst_n)/(abs(v(vdd))+1e-9)
meas tran rise_peak max share from=5u to=610u
meas tran fall_peak max share from=667u to=1271u
meas tran rstn_released find share at=664u
meas tran vref_end find v(xdut.vref) at=1270u
meas tran ref_ok_end find v(xdut.ref_ok) at=1270u
meas tran cmp_ok_end find v(xdut.cmp_ok) at=1270u
let rstn_max = rise_peak
if fall_peak > rise_peak
  let rstn_max = fall_peak
end

* WORST DWELL AT EACH LEVEL
meas tran rise_1 max share from=5u to=105u
meas tran rise_2 max share from=105u to=206u
meas tran rise_3 max share from=206u to=307u
meas tran rise_4 max share from=307u to=408u
meas tran rise_5 max share from=408u to=509u
meas tran rise_6 max share from=509u to=610u
meas tran fall_6 max share from=667u to=766u
meas tran fall_5 max share from=766u to=867u
meas tran fall_4 max share from=867u to=968u
meas tran fall_3 max share from=968u to=1069u
meas tran fall_2 max share from=1069u to=1170u
meas tran fall_1 max share from=1170u to=1271u
let level_1 = (rise_1 ge fall_1)*rise_1 + (rise_1 lt fall_1)*fall_1
let level_2 = (rise_2 ge fall_2)*rise_2 + (rise_2 lt fall_2)*fall_2
let level_3 = (rise_3 ge fall_3)*rise_3 + (rise_3 lt fall_3)*fall_3
let level_4 = (rise_4 ge fall_4)*rise_4 + (rise_4 lt fall_4)*fall_4
let level_5 = (rise_5 ge fall_5)*rise_5 + (rise_5 lt fall_5)*fall_5
let level_6 = (rise_6 ge fall_6)*rise_6 + (rise_6 lt fall_6)*fall_6

echo "rstn_max_pct = $&rstn_max"
echo "rstn_rise_dwell_pct = $&rise_peak"
echo "rstn_fall_dwell_pct = $&fall_peak"
echo "rstn_level1_pct = $&level_1"
echo "rstn_level2_pct = $&level_2"
echo "rstn_level3_pct = $&level_3"
echo "rstn_level4_pct = $&level_4"
echo "rstn_level5_pct = $&level_5"
echo "rstn_level6_pct = $&level_6"
echo "rstn_released_pct = $&rstn_released"
echo "vref_v = $&vref_end"
echo "ref_ok_v = $&ref_ok_end"
echo "cmp_ok_v = $&cmp_ok_end"
.endc
.end
