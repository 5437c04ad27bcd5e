v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -100 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -100 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -100 -250 0 0 {name=p6 lab=IBIAS}
C {opin.sym} -100 -220 0 0 {name=p7 lab=MIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MN1A l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 220 -430 0 0 {name=l1 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 180 -400 0 1 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -370 0 0 {name=l3 sig_type=std_logic lab=mn1_1}
C {lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MN1B l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 480 -430 0 0 {name=l5 sig_type=std_logic lab=mn1_1}
C {lab_pin.sym} 440 -400 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 -370 0 0 {name=l7 sig_type=std_logic lab=mn1_2}
C {lab_pin.sym} 480 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=MN1C l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 740 -430 0 0 {name=l9 sig_type=std_logic lab=mn1_2}
C {lab_pin.sym} 700 -400 0 1 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 -370 0 0 {name=l11 sig_type=std_logic lab=mn1_3}
C {lab_pin.sym} 740 -400 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -400 0 0 {name=MN1D l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 1000 -430 0 0 {name=l13 sig_type=std_logic lab=mn1_3}
C {lab_pin.sym} 960 -400 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1000 -370 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MN2A l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 220 -210 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 -180 0 1 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 -150 0 0 {name=l19 sig_type=std_logic lab=mn2_1}
C {lab_pin.sym} 220 -180 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -180 0 0 {name=MN2B l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 480 -210 0 0 {name=l21 sig_type=std_logic lab=mn2_1}
C {lab_pin.sym} 440 -180 0 1 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 -150 0 0 {name=l23 sig_type=std_logic lab=mn2_2}
C {lab_pin.sym} 480 -180 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -180 0 0 {name=MN2C l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 740 -210 0 0 {name=l25 sig_type=std_logic lab=mn2_2}
C {lab_pin.sym} 700 -180 0 1 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 -150 0 0 {name=l27 sig_type=std_logic lab=mn2_3}
C {lab_pin.sym} 740 -180 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -180 0 0 {name=MN2D l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 1000 -210 0 0 {name=l29 sig_type=std_logic lab=mn2_3}
C {lab_pin.sym} 960 -180 0 1 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1000 -150 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 -180 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MP1A l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 10 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 40 0 1 {name=l34 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 220 70 0 0 {name=l35 sig_type=std_logic lab=mp1_1}
C {lab_pin.sym} 220 40 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 0 {name=MP1B l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 480 10 0 0 {name=l37 sig_type=std_logic lab=mp1_1}
C {lab_pin.sym} 440 40 0 1 {name=l38 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 480 70 0 0 {name=l39 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 480 40 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 40 0 0 {name=MP2A l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 10 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 40 0 1 {name=l42 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 740 70 0 0 {name=l43 sig_type=std_logic lab=mp2_1}
C {lab_pin.sym} 740 40 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 40 0 0 {name=MP2B l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1000 10 0 0 {name=l45 sig_type=std_logic lab=mp2_1}
C {lab_pin.sym} 960 40 0 1 {name=l46 sig_type=std_logic lab=lgate}
C {lab_pin.sym} 1000 70 0 0 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1000 40 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN4 l=10u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {lab_pin.sym} 220 230 0 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 260 0 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 290 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=MN3 l=10u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {lab_pin.sym} 480 230 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 260 0 1 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 290 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 260 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MS1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 450 0 0 {name=l57 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 180 480 0 1 {name=l58 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 510 0 0 {name=l59 sig_type=std_logic lab=ms1_1}
C {lab_pin.sym} 220 480 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 480 0 0 {name=MS1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 480 450 0 0 {name=l61 sig_type=std_logic lab=ms1_1}
C {lab_pin.sym} 440 480 0 1 {name=l62 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 510 0 0 {name=l63 sig_type=std_logic lab=ms1_2}
C {lab_pin.sym} 480 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MS1C l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 450 0 0 {name=l65 sig_type=std_logic lab=ms1_2}
C {lab_pin.sym} 700 480 0 1 {name=l66 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 510 0 0 {name=l67 sig_type=std_logic lab=ms1_3}
C {lab_pin.sym} 740 480 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 480 0 0 {name=MS1D l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 450 0 0 {name=l69 sig_type=std_logic lab=ms1_3}
C {lab_pin.sym} 960 480 0 1 {name=l70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1000 510 0 0 {name=l71 sig_type=std_logic lab=stail}
C {lab_pin.sym} 1000 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MS2A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 670 0 0 {name=l73 sig_type=std_logic lab=smir}
C {lab_pin.sym} 180 700 0 1 {name=l74 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 730 0 0 {name=l75 sig_type=std_logic lab=ms2_1}
C {lab_pin.sym} 220 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=MS2B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 480 670 0 0 {name=l77 sig_type=std_logic lab=ms2_1}
C {lab_pin.sym} 440 700 0 1 {name=l78 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 730 0 0 {name=l79 sig_type=std_logic lab=ms2_2}
C {lab_pin.sym} 480 700 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=MS2C l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 670 0 0 {name=l81 sig_type=std_logic lab=ms2_2}
C {lab_pin.sym} 700 700 0 1 {name=l82 sig_type=std_logic lab=INN}
C {lab_pin.sym} 740 730 0 0 {name=l83 sig_type=std_logic lab=ms2_3}
C {lab_pin.sym} 740 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=MS2D l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1000 670 0 0 {name=l85 sig_type=std_logic lab=ms2_3}
C {lab_pin.sym} 960 700 0 1 {name=l86 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1000 730 0 0 {name=l87 sig_type=std_logic lab=stail}
C {lab_pin.sym} 1000 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 0 0 {name=MPS1A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 890 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 920 0 1 {name=l90 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 220 950 0 0 {name=l91 sig_type=std_logic lab=mps1_1}
C {lab_pin.sym} 220 920 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 920 0 0 {name=MPS1B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 890 0 0 {name=l93 sig_type=std_logic lab=mps1_1}
C {lab_pin.sym} 440 920 0 1 {name=l94 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 480 950 0 0 {name=l95 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 480 920 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 920 0 0 {name=MPS2A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 890 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 920 0 1 {name=l98 sig_type=std_logic lab=smir}
C {lab_pin.sym} 740 950 0 0 {name=l99 sig_type=std_logic lab=mps2_1}
C {lab_pin.sym} 740 920 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 920 0 0 {name=MPS2B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1000 890 0 0 {name=l101 sig_type=std_logic lab=mps2_1}
C {lab_pin.sym} 960 920 0 1 {name=l102 sig_type=std_logic lab=smir}
C {lab_pin.sym} 1000 950 0 0 {name=l103 sig_type=std_logic lab=smir}
C {lab_pin.sym} 1000 920 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 920 0 0 {name=MN5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1260 890 0 0 {name=l105 sig_type=std_logic lab=stail}
C {lab_pin.sym} 1220 920 0 1 {name=l106 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1260 950 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 920 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {INPUT PAIR} 160 -440 0 0 0.3 0.3 {}
T {3.5/40 in four, 140 um2, VGS high enough for 0.95 V} 230 -460 0 0 0.2 0.2 {}
T {matches MN1} 230 -240 0 0 0.2 0.2 {}
T {MIRROR LOAD} 160 0 0 0 0.3 0.3 {}
T {low gm/Id load} 230 -20 0 0 0.2 0.2 {}
T {matches MP1} 750 -20 0 0 0.2 0.2 {}
T {TAIL} 160 220 0 0 0.3 0.3 {}
T {tail diode, 0.5 um fingers} 230 200 0 0 0.2 0.2 {}
T {1.25 x IBIAS} 490 200 0 0 0.2 0.2 {}
T {SENSE PAIR, OPEN LOOP} 160 440 0 0 0.3 0.3 {}
T {quarter of MN1, both drains saturated} 230 420 0 0 0.2 0.2 {}
T {matches MS1} 230 640 0 0 0.2 0.2 {}
T {copied by REF_OK sense} 230 860 0 0 0.2 0.2 {}
T {matches MPS1} 750 860 0 0 0.2 0.2 {}
T {0.25 x IBIAS} 1270 860 0 0 0.2 0.2 {}
