* Cut-down loop cells of galvoltwatch_ret in the form of the extracted core, for the sensitivity runs' tests
.subckt gvw_ota VDD VSS INP INN OUT IBIAS MIR
X2 lgate lgate mp1_1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u pre_layout=0
X15 mn1_1 INP lgate VSS sg13_lv_nmos ad=1.19p pd=7.68u as=1.19p ps=7.68u w=3.5u l=10u pre_layout=0
X12 stail IBIAS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
.ends
.subckt gvw_ref_core_ret VDD VSS VG VA VB VAS VBS VREF IB_OTA IB_CMP IB_TMR IB_SU
X13 VB VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X16 VDD VG VB VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X20 VDD VG r3top VDD sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X31 VA VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X32 VDD VG VA VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X46 VDD VG VB VDD sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X55 r3top VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=10u pre_layout=0
X56 r3top VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X60 VDD VG VA VDD sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X8 VDD VDD VDD VDD sg13_lv_pmos ad=3.06p pd=18.68u as=0.6n ps=2.3m w=9u l=10u pre_layout=0
X77 IB_OTA VG VDD VDD sg13_lv_pmos ad=2.448p pd=15.08u as=2.448p ps=15.08u w=7.2u l=2u pre_layout=0
X48 IB_TMR VG mbt_1 VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X74 VB VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=10u pre_layout=0
X76 VB VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X79 VDD VG r3top VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X91 VA VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=10u pre_layout=0
X92 VA VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X108 VDD VG VB VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X118 VDD VG VA VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X123 r3top VG VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X124 VDD VG r3top VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=10u pre_layout=0
X86 mbt_1 VG VDD VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X400 VA VA VSS VSS npn13g2 nx=2
X401 VA VA VSS VSS npn13g2 nx=2
X402 vq8 vq8 VSS VSS npn13g2 nx=2
X403 vq8 vq8 VSS VSS npn13g2 nx=2
X404 vq8 vq8 VSS VSS npn13g2 nx=2
X405 vq8 vq8 VSS VSS npn13g2 nx=2
X406 vq8 vq8 VSS VSS npn13g2 nx=2
X407 vq8 vq8 VSS VSS npn13g2 nx=2
X408 vq8 vq8 VSS VSS npn13g2 nx=2
X409 vq8 vq8 VSS VSS npn13g2 nx=2
X439 VSS VSS VSS VSS npn13g2 nx=2
X14 net_60_168_25 VAS VSS rhigh l=0.16225m w=1u b=0
.ends
.subckt gvw_startup_ret VDD VSS VG ISENSE OTA_MIR OTA_BIAS REF_OK
XQX ISENSE ISENSE VSS VSS npn13G2 Nx=2 selft=0
XMSUA VG sun msu_1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSUB msu_1 sun sud VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3N sun okb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
