v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -100 -340 0 0 {name=p3 lab=VG}
C {opin.sym} -100 -310 0 0 {name=p4 lab=VA}
C {opin.sym} -100 -280 0 0 {name=p5 lab=VB}
C {opin.sym} -100 -250 0 0 {name=p6 lab=VREF}
C {opin.sym} -100 -220 0 0 {name=p7 lab=IB_OTA}
C {opin.sym} -100 -190 0 0 {name=p8 lab=IB_CMP}
C {opin.sym} -100 -160 0 0 {name=p9 lab=IB_TMR}
C {opin.sym} -100 -130 0 0 {name=p10 lab=IB_SU}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M1A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 0 {name=M1B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 480 -430 0 0 {name=l5 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 440 -400 0 1 {name=l6 sig_type=std_logic lab=VG}
C {lab_pin.sym} 480 -370 0 0 {name=l7 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 480 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=M1C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 740 -430 0 0 {name=l9 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 700 -400 0 1 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 -370 0 0 {name=l11 sig_type=std_logic lab=VA}
C {lab_pin.sym} 740 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -400 0 0 {name=M2A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 1000 -430 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -400 0 1 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1000 -370 0 0 {name=l15 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1000 -400 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -400 0 0 {name=M2B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 1260 -430 0 0 {name=l17 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 1220 -400 0 1 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1260 -370 0 0 {name=l19 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1260 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=M2C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 1520 -430 0 0 {name=l21 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 1480 -400 0 1 {name=l22 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1520 -370 0 0 {name=l23 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1520 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M3A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 220 -210 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -180 0 1 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 -150 0 0 {name=l27 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 220 -180 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -180 0 0 {name=M3B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 480 -210 0 0 {name=l29 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 440 -180 0 1 {name=l30 sig_type=std_logic lab=VG}
C {lab_pin.sym} 480 -150 0 0 {name=l31 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 480 -180 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -180 0 0 {name=M3C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {lab_pin.sym} 740 -210 0 0 {name=l33 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 700 -180 0 1 {name=l34 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 -150 0 0 {name=l35 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 740 -180 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MBO l=10u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 220 10 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 40 0 1 {name=l38 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 70 0 0 {name=l39 sig_type=std_logic lab=IB_OTA}
C {lab_pin.sym} 220 40 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 0 {name=MBC l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 480 10 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 40 0 1 {name=l42 sig_type=std_logic lab=VG}
C {lab_pin.sym} 480 70 0 0 {name=l43 sig_type=std_logic lab=IB_CMP}
C {lab_pin.sym} 480 40 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 40 0 0 {name=MBS l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 740 10 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l46 sig_type=std_logic lab=VG}
C {lab_pin.sym} 740 70 0 0 {name=l47 sig_type=std_logic lab=IB_SU}
C {lab_pin.sym} 740 40 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 40 0 0 {name=MBTA l=10u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3536p ad=0.3536p ps=2.76u pd=2.76u}
C {lab_pin.sym} 1000 10 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 40 0 1 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1000 70 0 0 {name=l51 sig_type=std_logic lab=mbt_1}
C {lab_pin.sym} 1000 40 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 40 0 0 {name=MBTB l=10u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3536p ad=0.3536p ps=2.76u pd=2.76u}
C {lab_pin.sym} 1260 10 0 0 {name=l53 sig_type=std_logic lab=mbt_1}
C {lab_pin.sym} 1220 40 0 1 {name=l54 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1260 70 0 0 {name=l55 sig_type=std_logic lab=IB_TMR}
C {lab_pin.sym} 1260 40 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 40 0 0 {name=CVG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 10 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 70 0 0 {name=l58 sig_type=std_logic lab=VG}
C {gvw_hbt_array.sym} 200 260 0 0 {name=xq}
C {lab_pin.sym} 120 230 0 1 {name=l59 sig_type=std_logic lab=VA}
C {lab_pin.sym} 120 260 0 1 {name=l60 sig_type=std_logic lab=VQ8}
C {lab_pin.sym} 120 290 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 480 0 0 {name=R1A w=1e-6 l=156.46e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 0 {name=l62 sig_type=std_logic lab=VB}
C {lab_pin.sym} 200 510 0 0 {name=l63 sig_type=std_logic lab=r1_1}
C {sg13g2_pr/rhigh.sym} 460 480 0 0 {name=R1B w=1e-6 l=156.46e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 450 0 0 {name=l64 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 460 510 0 0 {name=l65 sig_type=std_logic lab=VQ8}
C {sg13g2_pr/rhigh.sym} 200 700 0 0 {name=R2A0 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 670 0 0 {name=l66 sig_type=std_logic lab=VA}
C {lab_pin.sym} 200 730 0 0 {name=l67 sig_type=std_logic lab=r2a_1}
C {sg13g2_pr/rhigh.sym} 460 700 0 0 {name=R2A1 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 670 0 0 {name=l68 sig_type=std_logic lab=r2a_1}
C {lab_pin.sym} 460 730 0 0 {name=l69 sig_type=std_logic lab=r2a_2}
C {sg13g2_pr/rhigh.sym} 720 700 0 0 {name=R2A2 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 670 0 0 {name=l70 sig_type=std_logic lab=r2a_2}
C {lab_pin.sym} 720 730 0 0 {name=l71 sig_type=std_logic lab=r2a_3}
C {sg13g2_pr/rhigh.sym} 980 700 0 0 {name=R2A3 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 670 0 0 {name=l72 sig_type=std_logic lab=r2a_3}
C {lab_pin.sym} 980 730 0 0 {name=l73 sig_type=std_logic lab=r2a_4}
C {sg13g2_pr/rhigh.sym} 1240 700 0 0 {name=R2A4 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 670 0 0 {name=l74 sig_type=std_logic lab=r2a_4}
C {lab_pin.sym} 1240 730 0 0 {name=l75 sig_type=std_logic lab=r2a_5}
C {sg13g2_pr/rhigh.sym} 1500 700 0 0 {name=R2A5 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 670 0 0 {name=l76 sig_type=std_logic lab=r2a_5}
C {lab_pin.sym} 1500 730 0 0 {name=l77 sig_type=std_logic lab=r2a_6}
C {sg13g2_pr/rhigh.sym} 1760 700 0 0 {name=R2A6 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 670 0 0 {name=l78 sig_type=std_logic lab=r2a_6}
C {lab_pin.sym} 1760 730 0 0 {name=l79 sig_type=std_logic lab=r2a_7}
C {sg13g2_pr/rhigh.sym} 2020 700 0 0 {name=R2A7 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 670 0 0 {name=l80 sig_type=std_logic lab=r2a_7}
C {lab_pin.sym} 2020 730 0 0 {name=l81 sig_type=std_logic lab=r2a_8}
C {sg13g2_pr/rhigh.sym} 200 920 0 0 {name=R2A8 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 890 0 0 {name=l82 sig_type=std_logic lab=r2a_8}
C {lab_pin.sym} 200 950 0 0 {name=l83 sig_type=std_logic lab=r2a_9}
C {sg13g2_pr/rhigh.sym} 460 920 0 0 {name=R2A9 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 890 0 0 {name=l84 sig_type=std_logic lab=r2a_9}
C {lab_pin.sym} 460 950 0 0 {name=l85 sig_type=std_logic lab=r2a_10}
C {sg13g2_pr/rhigh.sym} 720 920 0 0 {name=R2A10 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 890 0 0 {name=l86 sig_type=std_logic lab=r2a_10}
C {lab_pin.sym} 720 950 0 0 {name=l87 sig_type=std_logic lab=r2a_11}
C {sg13g2_pr/rhigh.sym} 980 920 0 0 {name=R2A11 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 890 0 0 {name=l88 sig_type=std_logic lab=r2a_11}
C {lab_pin.sym} 980 950 0 0 {name=l89 sig_type=std_logic lab=r2a_12}
C {sg13g2_pr/rhigh.sym} 1240 920 0 0 {name=R2A12 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 890 0 0 {name=l90 sig_type=std_logic lab=r2a_12}
C {lab_pin.sym} 1240 950 0 0 {name=l91 sig_type=std_logic lab=r2a_13}
C {sg13g2_pr/rhigh.sym} 1500 920 0 0 {name=R2A13 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 890 0 0 {name=l92 sig_type=std_logic lab=r2a_13}
C {lab_pin.sym} 1500 950 0 0 {name=l93 sig_type=std_logic lab=r2a_14}
C {sg13g2_pr/rhigh.sym} 1760 920 0 0 {name=R2A14 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 890 0 0 {name=l94 sig_type=std_logic lab=r2a_14}
C {lab_pin.sym} 1760 950 0 0 {name=l95 sig_type=std_logic lab=r2a_15}
C {sg13g2_pr/rhigh.sym} 2020 920 0 0 {name=R2A15 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 890 0 0 {name=l96 sig_type=std_logic lab=r2a_15}
C {lab_pin.sym} 2020 950 0 0 {name=l97 sig_type=std_logic lab=r2a_16}
C {sg13g2_pr/rhigh.sym} 200 1140 0 0 {name=R2A16 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1110 0 0 {name=l98 sig_type=std_logic lab=r2a_16}
C {lab_pin.sym} 200 1170 0 0 {name=l99 sig_type=std_logic lab=r2a_17}
C {sg13g2_pr/rhigh.sym} 460 1140 0 0 {name=R2A17 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1110 0 0 {name=l100 sig_type=std_logic lab=r2a_17}
C {lab_pin.sym} 460 1170 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 1360 0 0 {name=R2B0 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1330 0 0 {name=l102 sig_type=std_logic lab=VB}
C {lab_pin.sym} 200 1390 0 0 {name=l103 sig_type=std_logic lab=r2b_1}
C {sg13g2_pr/rhigh.sym} 460 1360 0 0 {name=R2B1 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1330 0 0 {name=l104 sig_type=std_logic lab=r2b_1}
C {lab_pin.sym} 460 1390 0 0 {name=l105 sig_type=std_logic lab=r2b_2}
C {sg13g2_pr/rhigh.sym} 720 1360 0 0 {name=R2B2 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1330 0 0 {name=l106 sig_type=std_logic lab=r2b_2}
C {lab_pin.sym} 720 1390 0 0 {name=l107 sig_type=std_logic lab=r2b_3}
C {sg13g2_pr/rhigh.sym} 980 1360 0 0 {name=R2B3 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1330 0 0 {name=l108 sig_type=std_logic lab=r2b_3}
C {lab_pin.sym} 980 1390 0 0 {name=l109 sig_type=std_logic lab=r2b_4}
C {sg13g2_pr/rhigh.sym} 1240 1360 0 0 {name=R2B4 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1330 0 0 {name=l110 sig_type=std_logic lab=r2b_4}
C {lab_pin.sym} 1240 1390 0 0 {name=l111 sig_type=std_logic lab=r2b_5}
C {sg13g2_pr/rhigh.sym} 1500 1360 0 0 {name=R2B5 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1330 0 0 {name=l112 sig_type=std_logic lab=r2b_5}
C {lab_pin.sym} 1500 1390 0 0 {name=l113 sig_type=std_logic lab=r2b_6}
C {sg13g2_pr/rhigh.sym} 1760 1360 0 0 {name=R2B6 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1330 0 0 {name=l114 sig_type=std_logic lab=r2b_6}
C {lab_pin.sym} 1760 1390 0 0 {name=l115 sig_type=std_logic lab=r2b_7}
C {sg13g2_pr/rhigh.sym} 2020 1360 0 0 {name=R2B7 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1330 0 0 {name=l116 sig_type=std_logic lab=r2b_7}
C {lab_pin.sym} 2020 1390 0 0 {name=l117 sig_type=std_logic lab=r2b_8}
C {sg13g2_pr/rhigh.sym} 200 1580 0 0 {name=R2B8 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1550 0 0 {name=l118 sig_type=std_logic lab=r2b_8}
C {lab_pin.sym} 200 1610 0 0 {name=l119 sig_type=std_logic lab=r2b_9}
C {sg13g2_pr/rhigh.sym} 460 1580 0 0 {name=R2B9 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1550 0 0 {name=l120 sig_type=std_logic lab=r2b_9}
C {lab_pin.sym} 460 1610 0 0 {name=l121 sig_type=std_logic lab=r2b_10}
C {sg13g2_pr/rhigh.sym} 720 1580 0 0 {name=R2B10 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1550 0 0 {name=l122 sig_type=std_logic lab=r2b_10}
C {lab_pin.sym} 720 1610 0 0 {name=l123 sig_type=std_logic lab=r2b_11}
C {sg13g2_pr/rhigh.sym} 980 1580 0 0 {name=R2B11 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1550 0 0 {name=l124 sig_type=std_logic lab=r2b_11}
C {lab_pin.sym} 980 1610 0 0 {name=l125 sig_type=std_logic lab=r2b_12}
C {sg13g2_pr/rhigh.sym} 1240 1580 0 0 {name=R2B12 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1550 0 0 {name=l126 sig_type=std_logic lab=r2b_12}
C {lab_pin.sym} 1240 1610 0 0 {name=l127 sig_type=std_logic lab=r2b_13}
C {sg13g2_pr/rhigh.sym} 1500 1580 0 0 {name=R2B13 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1550 0 0 {name=l128 sig_type=std_logic lab=r2b_13}
C {lab_pin.sym} 1500 1610 0 0 {name=l129 sig_type=std_logic lab=r2b_14}
C {sg13g2_pr/rhigh.sym} 1760 1580 0 0 {name=R2B14 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1550 0 0 {name=l130 sig_type=std_logic lab=r2b_14}
C {lab_pin.sym} 1760 1610 0 0 {name=l131 sig_type=std_logic lab=r2b_15}
C {sg13g2_pr/rhigh.sym} 2020 1580 0 0 {name=R2B15 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1550 0 0 {name=l132 sig_type=std_logic lab=r2b_15}
C {lab_pin.sym} 2020 1610 0 0 {name=l133 sig_type=std_logic lab=r2b_16}
C {sg13g2_pr/rhigh.sym} 200 1800 0 0 {name=R2B16 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1770 0 0 {name=l134 sig_type=std_logic lab=r2b_16}
C {lab_pin.sym} 200 1830 0 0 {name=l135 sig_type=std_logic lab=r2b_17}
C {sg13g2_pr/rhigh.sym} 460 1800 0 0 {name=R2B17 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1770 0 0 {name=l136 sig_type=std_logic lab=r2b_17}
C {lab_pin.sym} 460 1830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 2020 0 0 {name=R3S0 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1990 0 0 {name=l138 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 200 2050 0 0 {name=l139 sig_type=std_logic lab=r3_1}
C {sg13g2_pr/rhigh.sym} 460 2020 0 0 {name=R3S1 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 1990 0 0 {name=l140 sig_type=std_logic lab=r3_1}
C {lab_pin.sym} 460 2050 0 0 {name=l141 sig_type=std_logic lab=r3_2}
C {sg13g2_pr/rhigh.sym} 720 2020 0 0 {name=R3S2 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1990 0 0 {name=l142 sig_type=std_logic lab=r3_2}
C {lab_pin.sym} 720 2050 0 0 {name=l143 sig_type=std_logic lab=r3_3}
C {sg13g2_pr/rhigh.sym} 980 2020 0 0 {name=R3S3 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1990 0 0 {name=l144 sig_type=std_logic lab=r3_3}
C {lab_pin.sym} 980 2050 0 0 {name=l145 sig_type=std_logic lab=r3_4}
C {sg13g2_pr/rhigh.sym} 1240 2020 0 0 {name=R3S4 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1990 0 0 {name=l146 sig_type=std_logic lab=r3_4}
C {lab_pin.sym} 1240 2050 0 0 {name=l147 sig_type=std_logic lab=r3_5}
C {sg13g2_pr/rhigh.sym} 1500 2020 0 0 {name=R3S5 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1990 0 0 {name=l148 sig_type=std_logic lab=r3_5}
C {lab_pin.sym} 1500 2050 0 0 {name=l149 sig_type=std_logic lab=r3_6}
C {sg13g2_pr/rhigh.sym} 1760 2020 0 0 {name=R3S6 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1990 0 0 {name=l150 sig_type=std_logic lab=r3_6}
C {lab_pin.sym} 1760 2050 0 0 {name=l151 sig_type=std_logic lab=r3_7}
C {sg13g2_pr/rhigh.sym} 2020 2020 0 0 {name=R3S7 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 1990 0 0 {name=l152 sig_type=std_logic lab=r3_7}
C {lab_pin.sym} 2020 2050 0 0 {name=l153 sig_type=std_logic lab=r3_8}
C {sg13g2_pr/rhigh.sym} 200 2240 0 0 {name=R3P0 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 2210 0 0 {name=l154 sig_type=std_logic lab=r3_8}
C {lab_pin.sym} 200 2270 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 460 2240 0 0 {name=R3P1 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 2210 0 0 {name=l156 sig_type=std_logic lab=r3_8}
C {lab_pin.sym} 460 2270 0 0 {name=l157 sig_type=std_logic lab=r3_9}
C {sg13g2_pr/rhigh.sym} 720 2240 0 0 {name=R3P2 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 2210 0 0 {name=l158 sig_type=std_logic lab=r3_9}
C {lab_pin.sym} 720 2270 0 0 {name=l159 sig_type=std_logic lab=r3_10}
C {sg13g2_pr/rhigh.sym} 980 2240 0 0 {name=R3P3 w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2210 0 0 {name=l160 sig_type=std_logic lab=r3_10}
C {lab_pin.sym} 980 2270 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 2460 0 0 {name=CVA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2430 0 0 {name=l162 sig_type=std_logic lab=VA}
C {lab_pin.sym} 200 2490 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 2460 0 0 {name=CREF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2430 0 0 {name=l164 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 460 2490 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {CORE MIRROR} 160 -440 0 0 0.3 0.3 {}
T {gm/Id 15, 0.2% copy} 230 -460 0 0 0.2 0.2 {}
T {matches M1} 1010 -460 0 0 0.2 0.2 {}
T {matches M1, sets VREF} 230 -240 0 0 0.2 0.2 {}
T {BIAS COPIES} 160 0 0 0 0.3 0.3 {}
T {1.25 I, OTA tail} 230 -20 0 0 0.2 0.2 {}
T {0.5 I, comparator} 490 -20 0 0 0.2 0.2 {}
T {0.5 I, start-up sense} 750 -20 0 0 0.2 0.2 {}
T {0.1 I, timer ramp} 1010 -20 0 0 0.2 0.2 {}
T {VG follows VDD steps} 1530 -20 0 0 0.2 0.2 {}
T {BIPOLAR ARRAY} 160 220 0 0 0.3 0.3 {}
T {Q1 32 units, Q8 256 units, 3.5 nA a Q8 unit} 230 180 0 0 0.2 0.2 {}
T {RESISTORS, ONE 240k UNIT} 160 440 0 0 0.3 0.3 {}
T {R1 two 156.46 um pieces, G = 9.33 for the halved unit current} 230 420 0 0 0.2 0.2 {}
T {18 units, zero TC} 230 640 0 0 0.2 0.2 {}
T {18 units, zero TC} 230 1300 0 0 0.2 0.2 {}
T {8.75 units, VREF 0.50 V} 230 1960 0 0 0.2 0.2 {}
T {one unit parallel three} 230 2180 0 0 0.2 0.2 {}
T {1.0 pF, slows VA against the 256-unit VQ8 node} 230 2400 0 0 0.2 0.2 {}
T {1 pF, holds VREF in a fall} 490 2400 0 0 0.2 0.2 {}
