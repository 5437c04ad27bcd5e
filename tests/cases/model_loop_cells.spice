* Cut-down loop cells in the form of the extracted netlists, for the sensitivity runs' tests
.subckt gvw_ota VDD VSS INP INN OUT IBIAS MIR
X1 VDD VDD VDD VDD sg13_lv_pmos ad=1.36p pd=8.68u as=87.4p ps=625u w=4u l=10u pre_layout=0
X2 lgate lgate mp1_1 VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=10u pre_layout=0
X15 mn1_1 INP lgate VSS sg13_lv_nmos ad=1.19p pd=7.68u as=1.19p ps=7.68u w=3.5u l=10u pre_layout=0
X5 ms1_1 INP MIR VSS sg13_lv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=10u pre_layout=0
X12 stail IBIAS VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=10u pre_layout=0
.ends
.subckt gvw_ref_core VDD VSS VG VA VB VREF IB_OTA IB_CMP IB_TMR IB_SU
X3 m1_2 VG m1_1 VDD sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=10u pre_layout=0
X28 IB_OTA VG VDD VDD sg13_lv_pmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=10u pre_layout=0
X414 VA VA VSS VSS npn13g2 nx=1
X415 VA VA VSS VSS npn13g2 nx=1
X86 vq8 vq8 VSS VSS npn13g2 nx=1
X87 vq8 vq8 VSS VSS npn13g2 nx=1
X88 vq8 vq8 VSS VSS npn13g2 nx=1
X89 vq8 vq8 VSS VSS npn13g2 nx=1
X200 VSS VSS VSS VSS npn13g2 nx=1
.ends
.subckt gvw_startup VDD VSS VG ISENSE OTA_MIR OTA_BIAS REF_OK
XMSUA VG sun msu_1 VSS sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUB msu_1 sun sud VSS sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSU sud VSS VSS rhigh w=1e-6 l=162.25e-6 m=1 b=0
XMI3N sun okb VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
