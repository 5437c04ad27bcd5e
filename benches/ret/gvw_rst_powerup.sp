gvw_rst power-up ramp with inputs at their zero-bias defaults, timer at half the bias


* SUPPLY RAMP
* The ramp tops out at {vtop} at every corner, then settles to the corner's
* supply.
vsupply VDD 0 pwl(0 0 50u {vtop} 52u {vtop} 55u {vdd} 60u {vdd})

* BIAS MIRROR
bref ib_ref 0 i = 12n * (temper < 0 ? 1/1.45 : (temper > 50 ? 1.3 : 1))
xmref ib_ref ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcopy ibias ib_ref VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WEAK PULL-DOWNS
rcmp cmp_ok 0 10meg
rref ref_ok 0 10meg

* DEVICES UNDER TEST
xtimer VDD 0 ibias run done empty gvw_timer
xrst VDD 0 cmp_ok ref_ok done empty 0 run hys rst_n gvw_rst
xload rst_n_buf rst_n VDD 0 sg13g2_buf_1

* WIRE LOADS
xw_ibias ibias 0 cparasitic C=15f
xw_cmp_ok cmp_ok 0 cparasitic C=8f
xw_ref_ok ref_ok 0 cparasitic C=8f
xw_done done 0 cparasitic C=8f
xw_empty empty 0 cparasitic C=5f
xw_run run 0 cparasitic C=10f
xw_hys hys 0 cparasitic C=15f
xw_rst_n rst_n 0 cparasitic C=20f

.control
save v(vdd) v(rst_n)
tran 20n 60u
meas tran t_start when v(vdd)=0.5 rise=1
let share = v(rst_n) / (v(vdd) + 1e-9)
meas tran share_max max share from=$&t_start to=60u
let rstn_low_pct = share_max * 100
echo "rstn_low_pct = $&rstn_low_pct"
meas tran rstn_end find v(rst_n) at=60u
let rstn_end_mv = rstn_end * 1000
echo "rstn_end_mv = $&rstn_end_mv"
.endc
.end
