galvoltwatch reset response to supply dips of one width and six depths
.include spice/galvoltwatch.spice
.include benches/dut.spice

* SUPPLY
* Released at {vdd} by 40 us, then a dip every 60 us to each bottom in turn,
* with 100 ns edges and {width} at the bottom. The bottoms are 1.10, 1.06, 1.03,
* 1.00, 0.90 and 0.70 V, set from {vfloor} and the span to {vnom}.
.param width=1u
.param span = {vnom - vfloor}
.param d1 = {vfloor + 0.6*span} d2 = {vfloor + 0.44*span} d3 = {vfloor + 0.32*span}
.param d4 = {vfloor + 0.2*span} d5 = {vfloor - 0.2*span} d6 = {vfloor - span}
.param t1=50u t2=110u t3=170u t4=230u t5=290u t6=350u
vsupply supply 0 pwl(0 0 10u {vdd}
+ {t1} {vdd} {t1+0.1u} {d1} {t1+0.1u+width} {d1} {t1+0.2u+width} {vdd}
+ {t2} {vdd} {t2+0.1u} {d2} {t2+0.1u+width} {d2} {t2+0.2u+width} {vdd}
+ {t3} {vdd} {t3+0.1u} {d3} {t3+0.1u+width} {d3} {t3+0.2u+width} {vdd}
+ {t4} {vdd} {t4+0.1u} {d4} {t4+0.1u+width} {d4} {t4+0.2u+width} {vdd}
+ {t5} {vdd} {t5+0.1u} {d5} {t5+0.1u+width} {d5} {t5+0.2u+width} {vdd}
+ {t6} {vdd} {t6+0.1u} {d6} {t6+0.1u+width} {d6} {t6+0.2u+width} {vdd})
rsupply supply vdd 10

.control
save v(vdd) v(rst_n)
tran 20n 410u

* Time with RST_N under half VDD in the 60 us after each dip starts.
let low = 1e6*(v(rst_n) lt 0.5*v(vdd))
meas tran low_110 integ low from=50u to=110u
meas tran low_106 integ low from=110u to=170u
meas tran low_103 integ low from=170u to=230u
meas tran low_100 integ low from=230u to=290u
meas tran low_090 integ low from=290u to=350u
meas tran low_070 integ low from=350u to=410u
echo "low_us_1p10 = $&low_110"
echo "low_us_1p06 = $&low_106"
echo "low_us_1p03 = $&low_103"
echo "low_us_1p00 = $&low_100"
echo "low_us_0p90 = $&low_090"
echo "low_us_0p70 = $&low_070"
.endc
.end
