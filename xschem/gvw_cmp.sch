v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -120 560 0 0 {name=p2 lab=VSS}
C {ipin.sym} 180 250 0 0 {name=p3 lab=INP}
C {ipin.sym} 640 250 2 0 {name=p4 lab=INN}
C {ipin.sym} -120 340 0 0 {name=p5 lab=IBIAS}
C {opin.sym} 1320 240 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 410 0 0 {name=MB l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 410 0 0 {name=MT l=4u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 250 0 0 {name=M1 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.59p ps=10.06u pd=10.06u}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 250 0 1 {name=M2 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.59p ps=10.06u pd=10.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 1 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 80 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=M5 l=2u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4352p ad=0.4352p ps=3.24u pd=3.24u}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 410 0 0 {name=M6 l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.835p ad=0.835p ps=7.84u pd=7.84u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 80 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.325p ad=1.325p ps=8.56u pd=8.56u}
C {lab_wire.sym} 340 150 0 1 {name=l1 sig_type=std_logic lab=mirror text_size_0=0.2}
C {lab_wire.sym} 480 320 0 1 {name=l2 sig_type=std_logic lab=tail text_size_0=0.2}
C {lab_pin.sym} 390 250 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 250 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 640 150 0 1 {name=l5 sig_type=std_logic lab=stage1 text_size_0=0.2}
C {lab_pin.sym} 740 410 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_wire.sym} 1020 135 0 1 {name=l7 sig_type=std_logic lab=starve text_size_0=0.2}
C {lab_wire.sym} 860 240 0 1 {name=l8 sig_type=std_logic lab=stage2 text_size_0=0.2}
T {BIAS AND FIRST STAGE} -100 -70 0 0 0.3 0.3 {}
T {SECOND STAGE} 740 -70 0 0 0.3 0.3 {}
T {OUTPUT} 1000 -70 0 0 0.3 0.3 {}
T {0.12 uA diode, 0.5u fingers} 60 470 0 0 0.2 0.2 {}
T {shared by the copies} 60 490 0 0 0.2 0.2 {}
T {tail 5:4, 0.15 uA} 440 460 0 0 0.2 0.2 {}
T {gm/Id 16 against} 20 60 0 0 0.2 0.2 {}
T {31 of the pair} 20 80 0 0 0.2 0.2 {}
T {matched to M3} 590 120 0 0 0.2 0.2 {}
T {24 um2, 1.1 mV pair sigma,} 40 270 0 0 0.2 0.2 {}
T {weak inversion for headroom} 40 290 0 0 0.2 0.2 {}
T {matched to M1} 620 280 0 0 0.2 0.2 {}
T {current density of M3} 800 125 0 0 0.2 0.2 {}
T {at trip, small gate load} 800 145 0 0 0.2 0.2 {}
T {sink 8:4, 0.24 uA} 800 460 0 0 0.2 0.2 {}
T {half of M3: no pull-up without bias} 1150 60 0 0 0.2 0.2 {}
T {inverter, switch only} 1150 170 0 0 0.2 0.2 {}
T {fast falling edge} 1030 350 0 0 0.2 0.2 {}
T {for brown-out} 1030 370 0 0 0.2 0.2 {}
T {off-state pull-down,} 1240 350 0 0 0.2 0.2 {}
T {twice the leakage of MT} 1240 370 0 0 0.2 0.2 {}
T {Without bias current M7 copies only the tail leakage, a quarter of what M10 sinks,} 400 600 0 0 0.2 0.2 {}
T {so OUT reads low. Under bias M7 carries tens of nA and M10 adds no input offset.} 400 620 0 0 0.2 0.2 {}
N -120 0 280 0 {}
N 280 0 560 0 {}
N 560 0 780 0 {}
N 780 0 1020 0 {}
N 1020 0 1130 0 {}
N -120 560 20 560 {}
N 20 560 420 560 {}
N 420 560 780 560 {}
N 780 560 1020 560 {}
N 1020 560 1180 560 {}
N 1180 560 1220 560 {}
N -20 340 -20 410 {}
N -20 340 20 340 {}
N 20 340 20 380 {}
N -120 340 -20 340 {}
N 20 410 20 440 {}
N 20 440 20 560 {}
N 20 340 360 340 {}
N 360 340 360 410 {}
N 360 410 380 410 {}
N 420 410 420 440 {}
N 420 440 420 560 {}
N 280 0 280 50 {}
N 280 50 280 80 {}
N 560 0 560 50 {}
N 560 50 560 80 {}
N 320 80 420 80 {}
N 420 80 520 80 {}
N 280 110 280 150 {}
N 280 150 280 220 {}
N 280 150 340 150 {}
N 340 150 420 150 {}
N 420 80 420 150 {}
N 560 110 560 150 {}
N 560 150 560 220 {}
N 180 250 240 250 {}
N 600 250 640 250 {}
N 280 280 280 320 {}
N 280 320 420 320 {}
N 420 320 480 320 {}
N 480 320 560 320 {}
N 560 280 560 320 {}
N 420 320 420 380 {}
N 280 250 390 250 {}
N 450 250 560 250 {}
N 780 0 780 50 {}
N 780 50 780 80 {}
N 780 410 780 440 {}
N 780 440 780 560 {}
N 560 150 640 150 {}
N 640 150 740 150 {}
N 740 80 740 150 {}
N 780 110 780 240 {}
N 780 240 780 380 {}
N 420 30 420 80 {}
N 420 30 960 30 {}
N 960 30 960 80 {}
N 960 80 980 80 {}
N 1020 0 1020 50 {}
N 1020 50 1020 80 {}
N 1020 110 1020 135 {}
N 1020 135 1020 150 {}
N 1020 180 1130 180 {}
N 1130 0 1130 180 {}
N 980 180 980 240 {}
N 980 240 980 300 {}
N 780 240 860 240 {}
N 860 240 980 240 {}
N 1020 210 1020 240 {}
N 1020 240 1020 270 {}
N 1020 240 1220 240 {}
N 1220 240 1220 270 {}
N 1220 240 1320 240 {}
N 1020 300 1020 330 {}
N 1020 330 1020 560 {}
N 1220 300 1220 330 {}
N 1220 330 1220 560 {}
N 1180 300 1180 560 {}
