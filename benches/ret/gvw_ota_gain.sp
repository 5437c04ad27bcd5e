gvw_ota open-loop gain and offset with its inputs near 0.42 V

* SUPPLY AND BIAS
vsup VDD 0 {vdd}
ibias VDD ib 0.15u
xw_ib ib 0 cparasitic C=8f

* INPUTS
vinp INP 0 dc 0.42 ac 1

* DC SERVO
* INN is driven from OUT through 1 Mohm and held by 1 kF, so the loop is closed
* only at DC. A larger resistor would form a divider with gmin. The level shift
* holds OUT at VDD - 0.42 V, where the core's PMOS gate line sits in the
* reference loop, with INN near 0.42 V, where the retention core's VAS and VBS
* taps sit. IBIAS is 0.75 of galvoltwatch's.
eshift fbx 0 OUT 0 1
vshift fbx fb dc {vdd - 0.42 - 0.42}
rservo fb INN 1meg
cservo INN 0 1k

* DUT AND LOAD
xdut VDD 0 INP INN OUT ib mir gvw_ota
cgate OUT VDD 1p
xw_mir mir 0 cparasitic C=8f

.control
save v(OUT) v(INP) v(INN) v(ib)
op
* INP less INN that holds OUT at the loop's level: the systematic offset
let offset = 1e6*(v(INP) - v(INN))
let vout = v(OUT)
ac dec 20 1m 100Meg
let mag = abs(v(OUT))
let gain = db(mag[0])
let half = mag[0]/sqrt(2)
meas ac f3db when mag=half fall=1
meas ac ugf when mag=1 fall=1
echo "gain_db = $&gain"
echo "offset_uv = $&op1.offset"
echo "out_v = $&op1.vout"
echo "f3db_hz = $&f3db"
let ugf_khz = ugf/1e3
echo "ugf_khz = $&ugf_khz"
.endc
.end
