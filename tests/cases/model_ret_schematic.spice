* Cut-down core of galvoltwatch_ret in the form of its schematic netlist, the npn13G2 units in a cell of their own
.subckt gvw_ref_core_ret VDD VSS VG VA VB VAS VBS VREF IB_OTA IB_CMP IB_TMR IB_SU
XM2 VB VG VDD VDD sg13_lv_pmos w=54u l=10u ng=6 m=1 as=11.61p ad=11.61p ps=65.58u pd=65.58u
XM1 VA VG VDD VDD sg13_lv_pmos w=54u l=10u ng=6 m=1 as=11.61p ad=11.61p ps=65.58u pd=65.58u
XM3 r3top VG VDD VDD sg13_lv_pmos w=54u l=10u ng=6 m=1 as=11.61p ad=11.61p ps=65.58u pd=65.58u
XMBTA mbt_1 VG VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMBTB IB_TMR VG mbt_1 VDD sg13_lv_pmos w=10u l=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq VA VQ8 VSS gvw_hbt_array_ret
XR1_3 r1_3 VQ8 VSS rhigh w=1e-6 l=146.0e-6 m=1 b=0
.ends

.subckt gvw_hbt_array_ret VA VQ8 VSS
XQ8_0 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_1 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_2 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_3 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ1_0 VA VA VSS VSS npn13G2 Nx=2 selft=0
XQ8_4 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_5 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_6 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ8_7 VQ8 VQ8 VSS VSS npn13G2 Nx=2 selft=0
XQ1_1 VA VA VSS VSS npn13G2 Nx=2 selft=0
.ends
