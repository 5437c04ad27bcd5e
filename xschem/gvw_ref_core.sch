v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 1000 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 180 0 1 {name=p3 lab=VG}
C {opin.sym} 960 400 0 0 {name=p4 lab=VA}
C {opin.sym} 260 450 0 0 {name=p5 lab=VB}
C {opin.sym} 1160 450 0 0 {name=p6 lab=VREF}
C {opin.sym} 1440 200 0 0 {name=p7 lab=IB_OTA}
C {opin.sym} 1640 200 0 0 {name=p8 lab=IB_CMP}
C {opin.sym} 2040 300 0 0 {name=p9 lab=IB_TMR}
C {opin.sym} 1840 200 0 0 {name=p10 lab=IB_SU}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=M1A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 180 0 0 {name=M1B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 280 0 0 {name=M1C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M2A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=M2B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=M2C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=M3A l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 180 0 0 {name=M3B l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=M3C l=10u w=18u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=4.77p ps=28.06u pd=28.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MBO l=10u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=MBC l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 0 0 {name=MBS l=10u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 80 0 0 {name=MBTA l=10u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3536p ad=0.3536p ps=2.76u pd=2.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 0 {name=MBTB l=10u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3536p ad=0.3536p ps=2.76u pd=2.76u}
C {sg13g2_pr/cap_cmim.sym} 2200 80 0 0 {name=CVG model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {gvw_hbt_array.sym} 760 560 0 0 {name=xq}
C {sg13g2_pr/rhigh.sym} 420 560 3 0 {name=R1A hide_texts=true w=1e-6 l=156.46e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 560 560 3 0 {name=R1B hide_texts=true w=1e-6 l=156.46e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 920 730 0 0 {name=R2A0 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 980 730 2 0 {name=R2A1 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 730 0 0 {name=R2A2 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 730 2 0 {name=R2A3 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1160 730 0 0 {name=R2A4 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1220 730 2 0 {name=R2A5 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1280 730 0 0 {name=R2A6 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1340 730 2 0 {name=R2A7 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 730 0 0 {name=R2A8 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 890 0 0 {name=R2A9 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1340 890 2 0 {name=R2A10 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1280 890 0 0 {name=R2A11 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1220 890 2 0 {name=R2A12 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1160 890 0 0 {name=R2A13 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 890 2 0 {name=R2A14 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 890 0 0 {name=R2A15 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 980 890 2 0 {name=R2A16 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 920 890 0 0 {name=R2A17 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 730 0 0 {name=R2B0 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 730 2 0 {name=R2B1 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 730 0 0 {name=R2B2 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 730 2 0 {name=R2B3 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 730 0 0 {name=R2B4 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 730 2 0 {name=R2B5 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 730 0 0 {name=R2B6 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 730 2 0 {name=R2B7 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 730 0 0 {name=R2B8 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 890 0 0 {name=R2B9 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 890 2 0 {name=R2B10 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 890 0 0 {name=R2B11 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 890 2 0 {name=R2B12 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 890 0 0 {name=R2B13 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 890 2 0 {name=R2B14 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 890 0 0 {name=R2B15 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 890 2 0 {name=R2B16 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 890 0 0 {name=R2B17 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 730 0 0 {name=R3S0 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 730 2 0 {name=R3S1 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1620 730 0 0 {name=R3S2 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1680 730 2 0 {name=R3S3 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1740 730 0 0 {name=R3S4 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 730 2 0 {name=R3S5 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1860 730 0 0 {name=R3S6 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1920 730 2 0 {name=R3S7 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1980 730 0 0 {name=R3P0 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2040 730 0 0 {name=R3P1 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2100 730 2 0 {name=R3P2 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2160 730 0 0 {name=R3P3 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1000 560 0 0 {name=CVA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 560 0 0 {name=CREF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 220 135 0 1 {name=l1 sig_type=std_logic lab=m2_1 text_size_0=0.2}
C {lab_wire.sym} 220 235 0 1 {name=l2 sig_type=std_logic lab=m2_2 text_size_0=0.2}
C {lab_wire.sym} 520 135 0 1 {name=l3 sig_type=std_logic lab=m1_1 text_size_0=0.2}
C {lab_wire.sym} 520 235 0 1 {name=l4 sig_type=std_logic lab=m1_2 text_size_0=0.2}
C {lab_wire.sym} 1120 135 0 1 {name=l5 sig_type=std_logic lab=m3_1 text_size_0=0.2}
C {lab_wire.sym} 1120 235 0 1 {name=l6 sig_type=std_logic lab=m3_2 text_size_0=0.2}
C {lab_pin.sym} 480 180 0 0 {name=l7 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1080 180 0 0 {name=l8 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1380 80 0 0 {name=l9 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1580 80 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1780 80 0 0 {name=l11 sig_type=std_logic lab=VG}
C {lab_wire.sym} 2020 135 0 1 {name=l12 sig_type=std_logic lab=mbt_1 text_size_0=0.2}
C {lab_pin.sym} 1980 80 0 0 {name=l13 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2200 110 0 1 {name=l14 sig_type=std_logic lab=VG}
C {lab_pin.sym} 640 590 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 462 560 0 1 {name=l16 sig_type=std_logic lab=r1_1 text_size_0=0.2}
C {lab_wire.sym} 605 560 0 1 {name=l17 sig_type=std_logic lab=VQ8 text_size_0=0.2}
C {lab_wire.sym} 232 760 0 1 {name=l18 sig_type=std_logic lab=r2b_1 text_size_0=0.2}
C {lab_wire.sym} 292 700 0 1 {name=l19 sig_type=std_logic lab=r2b_2 text_size_0=0.2}
C {lab_wire.sym} 352 760 0 1 {name=l20 sig_type=std_logic lab=r2b_3 text_size_0=0.2}
C {lab_wire.sym} 412 700 0 1 {name=l21 sig_type=std_logic lab=r2b_4 text_size_0=0.2}
C {lab_wire.sym} 472 760 0 1 {name=l22 sig_type=std_logic lab=r2b_5 text_size_0=0.2}
C {lab_wire.sym} 532 700 0 1 {name=l23 sig_type=std_logic lab=r2b_6 text_size_0=0.2}
C {lab_wire.sym} 592 760 0 1 {name=l24 sig_type=std_logic lab=r2b_7 text_size_0=0.2}
C {lab_wire.sym} 652 700 0 1 {name=l25 sig_type=std_logic lab=r2b_8 text_size_0=0.2}
C {lab_wire.sym} 700 820 0 1 {name=l26 sig_type=std_logic lab=r2b_9 text_size_0=0.2}
C {lab_wire.sym} 652 920 0 1 {name=l27 sig_type=std_logic lab=r2b_10 text_size_0=0.2}
C {lab_wire.sym} 592 860 0 1 {name=l28 sig_type=std_logic lab=r2b_11 text_size_0=0.2}
C {lab_wire.sym} 532 920 0 1 {name=l29 sig_type=std_logic lab=r2b_12 text_size_0=0.2}
C {lab_wire.sym} 472 860 0 1 {name=l30 sig_type=std_logic lab=r2b_13 text_size_0=0.2}
C {lab_wire.sym} 412 920 0 1 {name=l31 sig_type=std_logic lab=r2b_14 text_size_0=0.2}
C {lab_wire.sym} 352 860 0 1 {name=l32 sig_type=std_logic lab=r2b_15 text_size_0=0.2}
C {lab_wire.sym} 292 920 0 1 {name=l33 sig_type=std_logic lab=r2b_16 text_size_0=0.2}
C {lab_wire.sym} 232 860 0 1 {name=l34 sig_type=std_logic lab=r2b_17 text_size_0=0.2}
C {lab_wire.sym} 932 760 0 1 {name=l35 sig_type=std_logic lab=r2a_1 text_size_0=0.2}
C {lab_wire.sym} 992 700 0 1 {name=l36 sig_type=std_logic lab=r2a_2 text_size_0=0.2}
C {lab_wire.sym} 1052 760 0 1 {name=l37 sig_type=std_logic lab=r2a_3 text_size_0=0.2}
C {lab_wire.sym} 1112 700 0 1 {name=l38 sig_type=std_logic lab=r2a_4 text_size_0=0.2}
C {lab_wire.sym} 1172 760 0 1 {name=l39 sig_type=std_logic lab=r2a_5 text_size_0=0.2}
C {lab_wire.sym} 1232 700 0 1 {name=l40 sig_type=std_logic lab=r2a_6 text_size_0=0.2}
C {lab_wire.sym} 1292 760 0 1 {name=l41 sig_type=std_logic lab=r2a_7 text_size_0=0.2}
C {lab_wire.sym} 1352 700 0 1 {name=l42 sig_type=std_logic lab=r2a_8 text_size_0=0.2}
C {lab_wire.sym} 1400 820 0 1 {name=l43 sig_type=std_logic lab=r2a_9 text_size_0=0.2}
C {lab_wire.sym} 1352 920 0 1 {name=l44 sig_type=std_logic lab=r2a_10 text_size_0=0.2}
C {lab_wire.sym} 1292 860 0 1 {name=l45 sig_type=std_logic lab=r2a_11 text_size_0=0.2}
C {lab_wire.sym} 1232 920 0 1 {name=l46 sig_type=std_logic lab=r2a_12 text_size_0=0.2}
C {lab_wire.sym} 1172 860 0 1 {name=l47 sig_type=std_logic lab=r2a_13 text_size_0=0.2}
C {lab_wire.sym} 1112 920 0 1 {name=l48 sig_type=std_logic lab=r2a_14 text_size_0=0.2}
C {lab_wire.sym} 1052 860 0 1 {name=l49 sig_type=std_logic lab=r2a_15 text_size_0=0.2}
C {lab_wire.sym} 992 920 0 1 {name=l50 sig_type=std_logic lab=r2a_16 text_size_0=0.2}
C {lab_wire.sym} 932 860 0 1 {name=l51 sig_type=std_logic lab=r2a_17 text_size_0=0.2}
C {lab_wire.sym} 1512 760 0 1 {name=l52 sig_type=std_logic lab=r3_1 text_size_0=0.2}
C {lab_wire.sym} 1572 700 0 1 {name=l53 sig_type=std_logic lab=r3_2 text_size_0=0.2}
C {lab_wire.sym} 1632 760 0 1 {name=l54 sig_type=std_logic lab=r3_3 text_size_0=0.2}
C {lab_wire.sym} 1692 700 0 1 {name=l55 sig_type=std_logic lab=r3_4 text_size_0=0.2}
C {lab_wire.sym} 1752 760 0 1 {name=l56 sig_type=std_logic lab=r3_5 text_size_0=0.2}
C {lab_wire.sym} 1812 700 0 1 {name=l57 sig_type=std_logic lab=r3_6 text_size_0=0.2}
C {lab_wire.sym} 1872 760 0 1 {name=l58 sig_type=std_logic lab=r3_7 text_size_0=0.2}
C {lab_wire.sym} 1932 700 0 1 {name=l59 sig_type=std_logic lab=r3_8 text_size_0=0.2}
C {lab_wire.sym} 2052 760 0 1 {name=l60 sig_type=std_logic lab=r3_9 text_size_0=0.2}
C {lab_wire.sym} 2112 700 0 1 {name=l61 sig_type=std_logic lab=r3_10 text_size_0=0.2}
C {lab_pin.sym} 1000 590 3 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 590 3 0 {name=l63 sig_type=std_logic lab=VSS}
T {CORE MIRROR} -100 -70 0 0 0.3 0.3 {}
T {gm/Id 15, 0.2% copy} 650 100 0 0 0.2 0.2 {}
T {matches M1} 20 300 0 0 0.2 0.2 {}
T {matches M1,} 1240 300 0 0 0.2 0.2 {}
T {sets VREF} 1240 320 0 0 0.2 0.2 {}
T {BIAS COPIES} 1380 -70 0 0 0.3 0.3 {}
T {1.25 I, OTA tail} 1400 240 0 0 0.2 0.2 {}
T {0.5 I, comparator} 1600 240 0 0 0.2 0.2 {}
T {0.5 I, start-up sense} 1800 240 0 0 0.2 0.2 {}
T {0.1 I, timer ramp} 2060 340 0 0 0.2 0.2 {}
T {VG follows VDD steps} 2240 150 0 0 0.2 0.2 {}
T {BIPOLAR ARRAY} 700 440 0 0 0.3 0.3 {}
T {Q1 32 units, Q8 256 units,} 700 645 0 0 0.2 0.2 {}
T {3.5 nA a Q8 unit} 700 665 0 0 0.2 0.2 {}
T {R1A, R1B two 156.46 um pieces,} 240 480 0 0 0.2 0.2 {}
T {G = 9.33 for the halved unit current} 240 500 0 0 0.2 0.2 {}
T {RESISTORS, ONE 240k UNIT OF RHIGH 1u x 162.25u} 200 1060 0 0 0.3 0.3 {}
T {R2B0 to R2B17, 18 units, zero TC} 220 1030 0 0 0.2 0.2 {}
T {R2A0 to R2A17, 18 units, zero TC} 920 1030 0 0 0.2 0.2 {}
T {R3S0 to R3S7 and R3P, 8.75 units, VREF 0.50 V} 1500 790 0 0 0.2 0.2 {}
T {R3P0 one unit parallel three} 1980 1030 0 0 0.2 0.2 {}
T {CVA 1.0 pF, slows VA against the 256-unit VQ8 node} 1280 540 0 0 0.2 0.2 {}
T {CREF 1 pF, holds VREF in a fall} 1280 560 0 0 0.2 0.2 {}
N -100 0 220 0 {}
N 220 0 330 0 {}
N 330 0 520 0 {}
N 520 0 630 0 {}
N 630 0 1120 0 {}
N 1120 0 1230 0 {}
N 1230 0 1420 0 {}
N 1420 0 1620 0 {}
N 1620 0 1820 0 {}
N 1820 0 2020 0 {}
N 2020 0 2130 0 {}
N 2130 0 2200 0 {}
N -100 1000 220 1000 {}
N 220 1000 920 1000 {}
N 920 1000 1980 1000 {}
N 1980 1000 2160 1000 {}
N 220 110 220 135 {}
N 220 135 220 150 {}
N 220 210 220 235 {}
N 220 235 220 250 {}
N 180 80 180 180 {}
N 180 180 180 280 {}
N 220 0 220 50 {}
N 220 80 330 80 {}
N 220 180 330 180 {}
N 220 280 330 280 {}
N 330 0 330 80 {}
N 330 80 330 180 {}
N 330 180 330 280 {}
N 520 110 520 135 {}
N 520 135 520 150 {}
N 520 210 520 235 {}
N 520 235 520 250 {}
N 480 80 480 180 {}
N 480 180 480 280 {}
N 520 0 520 50 {}
N 520 80 630 80 {}
N 520 180 630 180 {}
N 520 280 630 280 {}
N 630 0 630 80 {}
N 630 80 630 180 {}
N 630 180 630 280 {}
N 1120 110 1120 135 {}
N 1120 135 1120 150 {}
N 1120 210 1120 235 {}
N 1120 235 1120 250 {}
N 1080 80 1080 180 {}
N 1080 180 1080 280 {}
N 1120 0 1120 50 {}
N 1120 80 1230 80 {}
N 1120 180 1230 180 {}
N 1120 280 1230 280 {}
N 1230 0 1230 80 {}
N 1230 80 1230 180 {}
N 1230 180 1230 280 {}
N 100 180 180 180 {}
N 1420 0 1420 50 {}
N 1420 50 1420 80 {}
N 1420 110 1420 200 {}
N 1420 200 1440 200 {}
N 1620 0 1620 50 {}
N 1620 50 1620 80 {}
N 1620 110 1620 200 {}
N 1620 200 1640 200 {}
N 1820 0 1820 50 {}
N 1820 50 1820 80 {}
N 1820 110 1820 200 {}
N 1820 200 1840 200 {}
N 2020 110 2020 135 {}
N 2020 135 2020 150 {}
N 1980 80 1980 180 {}
N 2020 0 2020 50 {}
N 2020 80 2130 80 {}
N 2020 180 2130 180 {}
N 2130 0 2130 80 {}
N 2130 80 2130 180 {}
N 2020 210 2020 300 {}
N 2020 300 2040 300 {}
N 2200 0 2200 50 {}
N 520 310 520 400 {}
N 520 400 520 530 {}
N 520 530 680 530 {}
N 520 400 920 400 {}
N 920 400 920 480 {}
N 920 480 920 700 {}
N 920 400 960 400 {}
N 640 590 680 590 {}
N 220 310 220 450 {}
N 220 450 220 560 {}
N 220 560 390 560 {}
N 220 450 260 450 {}
N 450 560 462 560 {}
N 462 560 530 560 {}
N 590 560 605 560 {}
N 605 560 680 560 {}
N 220 560 220 700 {}
N 220 760 232 760 {}
N 232 760 280 760 {}
N 280 700 292 700 {}
N 292 700 340 700 {}
N 340 760 352 760 {}
N 352 760 400 760 {}
N 400 700 412 700 {}
N 412 700 460 700 {}
N 460 760 472 760 {}
N 472 760 520 760 {}
N 520 700 532 700 {}
N 532 700 580 700 {}
N 580 760 592 760 {}
N 592 760 640 760 {}
N 640 700 652 700 {}
N 652 700 700 700 {}
N 700 760 700 820 {}
N 700 820 700 860 {}
N 640 920 652 920 {}
N 652 920 700 920 {}
N 580 860 592 860 {}
N 592 860 640 860 {}
N 520 920 532 920 {}
N 532 920 580 920 {}
N 460 860 472 860 {}
N 472 860 520 860 {}
N 400 920 412 920 {}
N 412 920 460 920 {}
N 340 860 352 860 {}
N 352 860 400 860 {}
N 280 920 292 920 {}
N 292 920 340 920 {}
N 220 860 232 860 {}
N 232 860 280 860 {}
N 220 920 220 1000 {}
N 920 760 932 760 {}
N 932 760 980 760 {}
N 980 700 992 700 {}
N 992 700 1040 700 {}
N 1040 760 1052 760 {}
N 1052 760 1100 760 {}
N 1100 700 1112 700 {}
N 1112 700 1160 700 {}
N 1160 760 1172 760 {}
N 1172 760 1220 760 {}
N 1220 700 1232 700 {}
N 1232 700 1280 700 {}
N 1280 760 1292 760 {}
N 1292 760 1340 760 {}
N 1340 700 1352 700 {}
N 1352 700 1400 700 {}
N 1400 760 1400 820 {}
N 1400 820 1400 860 {}
N 1340 920 1352 920 {}
N 1352 920 1400 920 {}
N 1280 860 1292 860 {}
N 1292 860 1340 860 {}
N 1220 920 1232 920 {}
N 1232 920 1280 920 {}
N 1160 860 1172 860 {}
N 1172 860 1220 860 {}
N 1100 920 1112 920 {}
N 1112 920 1160 920 {}
N 1040 860 1052 860 {}
N 1052 860 1100 860 {}
N 980 920 992 920 {}
N 992 920 1040 920 {}
N 920 860 932 860 {}
N 932 860 980 860 {}
N 920 920 920 1000 {}
N 1120 310 1120 450 {}
N 1120 450 1120 480 {}
N 1120 480 1120 650 {}
N 1120 650 1500 650 {}
N 1500 650 1500 700 {}
N 1120 450 1160 450 {}
N 1500 760 1512 760 {}
N 1512 760 1560 760 {}
N 1560 700 1572 700 {}
N 1572 700 1620 700 {}
N 1620 760 1632 760 {}
N 1632 760 1680 760 {}
N 1680 700 1692 700 {}
N 1692 700 1740 700 {}
N 1740 760 1752 760 {}
N 1752 760 1800 760 {}
N 1800 700 1812 700 {}
N 1812 700 1860 700 {}
N 1860 760 1872 760 {}
N 1872 760 1920 760 {}
N 1920 700 1932 700 {}
N 1932 700 1980 700 {}
N 1980 760 1980 1000 {}
N 1980 700 2040 700 {}
N 2040 760 2052 760 {}
N 2052 760 2100 760 {}
N 2100 700 2112 700 {}
N 2112 700 2160 700 {}
N 2160 760 2160 1000 {}
N 920 480 1000 480 {}
N 1000 480 1000 530 {}
N 1120 480 1200 480 {}
N 1200 480 1200 530 {}
