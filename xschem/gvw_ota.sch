v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 860 0 0 {name=p2 lab=VSS}
C {ipin.sym} 180 450 0 0 {name=p3 lab=INP}
C {ipin.sym} 880 500 0 0 {name=p4 lab=INN}
C {opin.sym} 880 240 0 0 {name=p5 lab=OUT}
C {ipin.sym} 0 700 0 0 {name=p6 lab=IBIAS}
C {opin.sym} 1560 240 0 0 {name=p7 lab=MIR}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN1A l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN1B l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN1C l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN1D l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 1 {name=MN2A l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 1 {name=MN2B l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 1 {name=MN2C l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 1 {name=MN2D l=10u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 80 0 1 {name=MP1A l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 180 0 1 {name=MP1B l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 80 0 0 {name=MP2A l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 180 0 0 {name=MP2B l=10u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 760 0 0 {name=MN4 l=10u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 760 0 0 {name=MN3 l=10u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 300 0 1 {name=MS1A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 1 {name=MS1B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 500 0 1 {name=MS1C l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 1 {name=MS1D l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 300 0 0 {name=MS2A l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=MS2B l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 500 0 0 {name=MS2C l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 600 0 0 {name=MS2D l=10u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 80 0 1 {name=MPS1A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 180 0 1 {name=MPS1B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 80 0 0 {name=MPS2A l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 180 0 0 {name=MPS2B l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 760 0 0 {name=MN5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 320 135 0 0 {name=l1 sig_type=std_logic lab=mp1_1 text_size_0=0.2}
C {lab_wire.sym} 760 135 0 1 {name=l2 sig_type=std_logic lab=mp2_1 text_size_0=0.2}
C {lab_wire.sym} 360 240 0 0 {name=l3 sig_type=std_logic lab=lgate text_size_0=0.2}
C {lab_wire.sym} 320 355 0 1 {name=l4 sig_type=std_logic lab=mn1_1 text_size_0=0.2}
C {lab_wire.sym} 320 455 0 1 {name=l5 sig_type=std_logic lab=mn1_2 text_size_0=0.2}
C {lab_wire.sym} 320 555 0 1 {name=l6 sig_type=std_logic lab=mn1_3 text_size_0=0.2}
C {lab_wire.sym} 760 355 0 0 {name=l7 sig_type=std_logic lab=mn2_1 text_size_0=0.2}
C {lab_wire.sym} 760 455 0 0 {name=l8 sig_type=std_logic lab=mn2_2 text_size_0=0.2}
C {lab_wire.sym} 760 555 0 0 {name=l9 sig_type=std_logic lab=mn2_3 text_size_0=0.2}
C {lab_pin.sym} 430 600 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 600 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 440 670 0 1 {name=l12 sig_type=std_logic lab=tail text_size_0=0.2}
C {lab_wire.sym} 1080 135 0 1 {name=l13 sig_type=std_logic lab=mps2_1 text_size_0=0.2}
C {lab_wire.sym} 1440 135 0 0 {name=l14 sig_type=std_logic lab=mps1_1 text_size_0=0.2}
C {lab_wire.sym} 1080 355 0 1 {name=l15 sig_type=std_logic lab=ms2_1 text_size_0=0.2}
C {lab_wire.sym} 1080 455 0 1 {name=l16 sig_type=std_logic lab=ms2_2 text_size_0=0.2}
C {lab_wire.sym} 1080 555 0 1 {name=l17 sig_type=std_logic lab=ms2_3 text_size_0=0.2}
C {lab_wire.sym} 1440 355 0 0 {name=l18 sig_type=std_logic lab=ms1_1 text_size_0=0.2}
C {lab_wire.sym} 1440 455 0 0 {name=l19 sig_type=std_logic lab=ms1_2 text_size_0=0.2}
C {lab_wire.sym} 1440 555 0 0 {name=l20 sig_type=std_logic lab=ms1_3 text_size_0=0.2}
C {lab_wire.sym} 1080 240 0 1 {name=l21 sig_type=std_logic lab=smir text_size_0=0.2}
C {lab_pin.sym} 1520 450 0 1 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1190 600 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1330 600 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1180 670 0 1 {name=l25 sig_type=std_logic lab=stail text_size_0=0.2}
C {lab_pin.sym} 1220 760 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
T {INPUT PAIR AND MIRROR LOAD} -20 -70 0 0 0.3 0.3 {}
T {SENSE PAIR, OPEN LOOP} 960 -70 0 0 0.3 0.3 {}
T {low gm/Id load} 20 60 0 0 0.2 0.2 {}
T {matches MP1} 890 60 0 0 0.2 0.2 {}
T {3.5/40 in four, 140 um2,} 20 300 0 0 0.2 0.2 {}
T {VGS high enough for 0.95 V} 20 320 0 0 0.2 0.2 {}
T {matches MN1} 830 300 0 0 0.2 0.2 {}
T {TAIL} 240 730 0 0 0.3 0.3 {}
T {MN4 tail diode, 0.5 um fingers} 240 770 0 0 0.2 0.2 {}
T {1.25 x IBIAS} 640 740 0 0 0.2 0.2 {}
T {copied by REF_OK sense} 1500 60 0 0 0.2 0.2 {}
T {matches MPS1} 1205 60 0 0 0.2 0.2 {}
T {quarter of MN1,} 1500 300 0 0 0.2 0.2 {}
T {both drains saturated} 1500 320 0 0 0.2 0.2 {}
T {matches MS1} 1205 300 0 0 0.2 0.2 {}
T {0.25 x IBIAS} 1360 740 0 0 0.2 0.2 {}
N 0 0 210 0 {}
N 210 0 320 0 {}
N 320 0 760 0 {}
N 760 0 870 0 {}
N 870 0 1080 0 {}
N 1080 0 1190 0 {}
N 1190 0 1330 0 {}
N 1330 0 1440 0 {}
N 0 860 100 860 {}
N 100 860 540 860 {}
N 540 860 1260 860 {}
N 320 110 320 135 {}
N 320 135 320 150 {}
N 360 80 360 130 {}
N 360 130 360 180 {}
N 760 110 760 135 {}
N 760 135 760 150 {}
N 720 80 720 130 {}
N 720 130 720 180 {}
N 320 0 320 50 {}
N 760 0 760 50 {}
N 360 130 400 130 {}
N 400 130 720 130 {}
N 320 210 320 240 {}
N 320 240 320 270 {}
N 320 240 360 240 {}
N 360 240 400 240 {}
N 400 130 400 240 {}
N 210 80 320 80 {}
N 210 180 320 180 {}
N 210 0 210 80 {}
N 210 80 210 180 {}
N 760 80 870 80 {}
N 760 180 870 180 {}
N 870 0 870 80 {}
N 870 80 870 180 {}
N 320 330 320 355 {}
N 320 355 320 370 {}
N 320 430 320 455 {}
N 320 455 320 470 {}
N 320 530 320 555 {}
N 320 555 320 570 {}
N 280 300 280 400 {}
N 280 400 280 450 {}
N 280 450 280 500 {}
N 280 500 280 600 {}
N 760 330 760 355 {}
N 760 355 760 370 {}
N 760 430 760 455 {}
N 760 455 760 470 {}
N 760 530 760 555 {}
N 760 555 760 570 {}
N 800 300 800 400 {}
N 800 400 800 450 {}
N 800 450 800 500 {}
N 800 500 800 600 {}
N 760 210 760 240 {}
N 760 240 760 270 {}
N 760 240 880 240 {}
N 180 450 280 450 {}
N 800 450 920 450 {}
N 920 450 1040 450 {}
N 880 500 920 500 {}
N 920 450 920 500 {}
N 320 300 430 300 {}
N 320 400 430 400 {}
N 320 500 430 500 {}
N 320 600 430 600 {}
N 430 300 430 400 {}
N 430 400 430 500 {}
N 430 500 430 600 {}
N 650 300 760 300 {}
N 650 400 760 400 {}
N 650 500 760 500 {}
N 650 600 760 600 {}
N 650 300 650 400 {}
N 650 400 650 500 {}
N 650 500 650 600 {}
N 320 630 320 670 {}
N 320 670 440 670 {}
N 440 670 540 670 {}
N 540 670 760 670 {}
N 760 630 760 670 {}
N 100 760 100 790 {}
N 100 790 100 860 {}
N 540 760 540 790 {}
N 540 790 540 860 {}
N 540 670 540 730 {}
N 0 700 60 700 {}
N 60 700 100 700 {}
N 100 700 480 700 {}
N 480 700 480 760 {}
N 480 760 500 760 {}
N 100 700 100 730 {}
N 60 700 60 760 {}
N 1080 110 1080 135 {}
N 1080 135 1080 150 {}
N 1040 80 1040 180 {}
N 1440 110 1440 135 {}
N 1440 135 1440 150 {}
N 1480 80 1480 180 {}
N 1080 330 1080 355 {}
N 1080 355 1080 370 {}
N 1080 430 1080 455 {}
N 1080 455 1080 470 {}
N 1080 530 1080 555 {}
N 1080 555 1080 570 {}
N 1040 300 1040 400 {}
N 1040 400 1040 450 {}
N 1040 450 1040 500 {}
N 1040 500 1040 600 {}
N 1440 330 1440 355 {}
N 1440 355 1440 370 {}
N 1440 430 1440 455 {}
N 1440 455 1440 470 {}
N 1440 530 1440 555 {}
N 1440 555 1440 570 {}
N 1480 300 1480 400 {}
N 1480 400 1480 450 {}
N 1480 450 1480 500 {}
N 1480 500 1480 600 {}
N 1080 0 1080 50 {}
N 1440 0 1440 50 {}
N 1080 80 1190 80 {}
N 1080 180 1190 180 {}
N 1190 0 1190 80 {}
N 1190 80 1190 180 {}
N 1330 80 1440 80 {}
N 1330 180 1440 180 {}
N 1330 0 1330 80 {}
N 1330 80 1330 180 {}
N 1080 210 1080 240 {}
N 1080 240 1080 270 {}
N 1440 210 1440 240 {}
N 1440 240 1440 270 {}
N 1040 240 1080 240 {}
N 1040 180 1040 240 {}
N 1440 240 1480 240 {}
N 1480 180 1480 240 {}
N 1480 240 1560 240 {}
N 1480 450 1520 450 {}
N 1080 300 1190 300 {}
N 1080 400 1190 400 {}
N 1080 500 1190 500 {}
N 1080 600 1190 600 {}
N 1190 300 1190 400 {}
N 1190 400 1190 500 {}
N 1190 500 1190 600 {}
N 1330 300 1440 300 {}
N 1330 400 1440 400 {}
N 1330 500 1440 500 {}
N 1330 600 1440 600 {}
N 1330 300 1330 400 {}
N 1330 400 1330 500 {}
N 1330 500 1330 600 {}
N 1080 630 1080 670 {}
N 1080 670 1180 670 {}
N 1180 670 1260 670 {}
N 1260 670 1440 670 {}
N 1440 630 1440 670 {}
N 1260 670 1260 730 {}
N 1260 760 1260 790 {}
N 1260 790 1260 860 {}
