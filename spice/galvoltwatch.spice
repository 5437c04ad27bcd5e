* galvoltwatch top level
.subckt galvoltwatch VDD VSS RST_N TRIM0 TRIM1 TRIM2 ST CLK PASS FAIL ATB

* SUPPLY DECOUPLING
* 20 pF of MIM (115 x 115 um, for the top level's floorplan, which is not
* drawn yet). Without it, a client's clock buffer on the same VDD behind 10 Ohm
* stopped the slow-corner transient in the HBT array at a clock edge.
xdecap VDD VSS cap_cmim w=115e-6 l=115e-6 m=1

* REFERENCE
xcore VDD VSS vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota VDD VSS vb va vg ib_ota ota_mir gvw_ota
xstartup VDD VSS vg ib_su ota_mir ib_ota ref_ok gvw_startup

* THRESHOLD PATH
xdivider VDD VSS TRIM0 TRIM1 TRIM2 hys test_en test_sel tap gvw_divider
xcmp VDD VSS tap vref ib_cmp cmp_ok gvw_cmp

* RELEASE
xtimer VDD VSS ib_tmr run done empty gvw_timer
xrst VDD VSS cmp_ok ref_ok done empty test_hold run hys RST_N gvw_rst

* SELF-TEST
* gvw_seq runs in d_cosim from its Verilator build. The bridges stand for the
* sequencer's input and output cells; every output then passes a buf_1 on VDD,
* so the levels that reach the switches follow the supply.
aseq_in [CLK ST ref_ok cmp_ok] [clk_d st_d ref_ok_d cmp_ok_d] gvw_seq_in
aseq [clk_d ref_ok_d st_d cmp_ok_d] [test_en_d test_sel_d test_hold_d atb_en_d pass_d fail_d] gvw_seq_sim
aseq_out [test_en_d test_sel_d test_hold_d atb_en_d pass_d fail_d] [test_en_s test_sel_s test_hold_s atb_en_s pass_s fail_s] gvw_seq_out
xbuf_en test_en test_en_s VDD VSS sg13g2_buf_1
xbuf_sel test_sel test_sel_s VDD VSS sg13g2_buf_1
xbuf_hold test_hold test_hold_s VDD VSS sg13g2_buf_1
xbuf_atb atb_en atb_en_s VDD VSS sg13g2_buf_1
xbuf_pass PASS pass_s VDD VSS sg13g2_buf_1
xbuf_fail FAIL fail_s VDD VSS sg13g2_buf_1
xatb VDD VSS vref atb_en ATB gvw_atb
.model gvw_seq_sim d_cosim simulation="$ROOT/build/seq/gvw_seq.so"
.model gvw_seq_in adc_bridge in_low=0.5 in_high=0.5
.model gvw_seq_out dac_bridge out_low=0 out_high=1.2 t_rise=2n t_fall=2n


* WIRE LOADS
xw_vg vg VSS cparasitic C=25f
xw_va va VSS cparasitic C=10f
xw_vb vb VSS cparasitic C=10f
xw_vref vref VSS cparasitic C=20f
xw_tap tap VSS cparasitic C=10f
xw_ib_ota ib_ota VSS cparasitic C=8f
xw_ib_cmp ib_cmp VSS cparasitic C=15f
xw_ib_tmr ib_tmr VSS cparasitic C=15f
xw_ib_su ib_su VSS cparasitic C=8f
xw_ota_mir ota_mir VSS cparasitic C=8f
xw_ref_ok ref_ok VSS cparasitic C=8f
xw_cmp_ok cmp_ok VSS cparasitic C=8f
xw_done done VSS cparasitic C=8f
xw_empty empty VSS cparasitic C=5f
xw_run run VSS cparasitic C=10f
xw_hys hys VSS cparasitic C=15f
xw_test_en test_en VSS cparasitic C=10f
xw_test_sel test_sel VSS cparasitic C=10f
xw_test_hold test_hold VSS cparasitic C=10f
xw_atb_en atb_en VSS cparasitic C=10f
.ends galvoltwatch
