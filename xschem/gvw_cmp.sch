v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -300 -50 0 0 {name=p6 lab=OUT}

T {BIAS} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=4u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {lab_pin.sym} 20 370 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 430 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {0.12 uA diode, 0.5u fingers shared by the copies} -60 460 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT l=4u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.55p ad=0.55p ps=5.2u pd=5.2u}
C {lab_pin.sym} 220 370 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail 5:4, 0.15 uA} 160 490 0 0 0.2 0.2 {}

T {FIRST STAGE} 360 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.59p ps=10.06u pd=10.06u}
C {lab_pin.sym} 420 170 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 230 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {24 um2, 1.1 mV pair sigma, weak inversion for headroom} 300 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=4u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.59p ps=10.06u pd=10.06u}
C {lab_pin.sym} 620 170 0 0 {name=l13 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 230 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {matched to M1} 560 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {gm/Id 16 against 31 of the pair} 300 -80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {matched to M3} 560 -60 0 0 0.2 0.2 {}

T {SECOND STAGE} 760 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=2u w=1.28u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4352p ad=0.4352p ps=3.24u pd=3.24u}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {current density of M3 at trip, small gate load} 760 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M6 l=4u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.835p ad=0.835p ps=7.84u pd=7.84u}
C {lab_pin.sym} 820 370 0 0 {name=l29 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 430 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {sink 8:4, 0.24 uA} 760 460 0 0 0.2 0.2 {}

T {OUTPUT} 1160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M7 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 sig_type=std_logic lab=starve}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {half of M3: no pull-up without bias} 1260 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 70 0 0 {name=l37 sig_type=std_logic lab=starve}
C {lab_pin.sym} 1180 100 0 0 {name=l38 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1220 130 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 100 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {inverter, switch only} 1260 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1220 330 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {fast falling edge for brown-out} 1260 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M10 l=4u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.325p ad=1.325p ps=8.56u pd=8.56u}
C {lab_pin.sym} 1420 270 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {off-state pull-down, twice the leakage of MT} 1360 360 0 0 0.2 0.2 {}
T {Without bias current M7 copies only the tail leakage, a quarter of what M10 sinks,
so OUT reads low. Under bias M7 carries tens of nA and M10 adds no input offset.} 1160 420 0 0 0.2 0.2 {}

