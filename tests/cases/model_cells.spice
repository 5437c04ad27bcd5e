* Cut-down cells in the form of the extracted netlists, for the model bench's tests
.subckt gvw_cmp VDD VSS INP INN IBIAS OUT
X0 IBIAS IBIAS VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X7 stage1 INN tail VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=4u pre_layout=0
X13 mirror INP tail VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=4u pre_layout=0
X18 stage1 mirror VDD VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=10u pre_layout=0
X19 VDD mirror mirror VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X23 tail INN stage1 VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=4u pre_layout=0
X25 tail INP mirror VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=4u pre_layout=0
X3 starve mirror VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
Cw6 INN INP 7.488e-16
.ends gvw_cmp

.subckt gvw_ref_core VDD VSS VG VA VB VREF IB_OTA IB_CMP IB_TMR IB_SU
XM1A m1_1 VG VDD VDD sg13_lv_pmos w=18u l=10u ng=2 m=1 as=4.77p ad=4.77p ps=28.06u pd=28.06u
XMBO IB_OTA VG VDD VDD sg13_lv_pmos w=6u l=10u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR1A VB r1_1 VSS rhigh w=1e-6 l=156.46e-6 m=1 b=0
.ends
