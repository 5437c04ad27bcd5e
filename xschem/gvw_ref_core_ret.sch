v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 1320 0 0 {name=p2 lab=VSS}
C {iopin.sym} 100 180 0 1 {name=p3 lab=VG}
C {opin.sym} 960 400 0 0 {name=p4 lab=VA}
C {opin.sym} 260 450 0 0 {name=p5 lab=VB}
C {opin.sym} 1460 810 0 0 {name=p6 lab=VAS}
C {opin.sym} 760 810 0 0 {name=p7 lab=VBS}
C {opin.sym} 2040 810 0 0 {name=p8 lab=VREF}
C {opin.sym} 1440 200 0 0 {name=p9 lab=IB_OTA}
C {opin.sym} 1640 200 0 0 {name=p10 lab=IB_CMP}
C {opin.sym} 2040 300 0 0 {name=p11 lab=IB_TMR}
C {opin.sym} 1840 200 0 0 {name=p12 lab=IB_SU}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=M2 l=10u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.61p ad=11.61p ps=65.58u pd=65.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=M1 l=10u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.61p ad=11.61p ps=65.58u pd=65.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=M3 l=10u w=54u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.61p ad=11.61p ps=65.58u pd=65.58u}
C {lab_pin.sym} 480 80 0 0 {name=l1 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1080 80 0 0 {name=l2 sig_type=std_logic lab=VG}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=MBO l=2u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=15.08u pd=15.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 80 0 0 {name=MBC l=2u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=15.08u pd=15.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 80 0 0 {name=MBS l=2u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.836p ad=1.836p ps=11.48u pd=11.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 80 0 0 {name=MBTA l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 0 {name=MBTB l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1380 80 0 0 {name=l3 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1580 80 0 0 {name=l4 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1780 80 0 0 {name=l5 sig_type=std_logic lab=VG}
C {lab_wire.sym} 2020 135 0 1 {name=l6 sig_type=std_logic lab=mbt_1 text_size_0=0.2}
C {lab_pin.sym} 1980 80 0 0 {name=l7 sig_type=std_logic lab=VG}
C {sg13g2_pr/cap_cmim.sym} 2200 80 0 0 {name=CVG model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 110 0 1 {name=l8 sig_type=std_logic lab=VG}
C {gvw_hbt_array_ret.sym} 760 560 0 0 {name=xq}
C {lab_pin.sym} 640 590 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 280 560 3 0 {name=R1_0 hide_texts=true w=1e-6 l=146.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 370 560 3 0 {name=R1_1 hide_texts=true w=1e-6 l=146.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 560 3 0 {name=R1_2 hide_texts=true w=1e-6 l=146.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 550 560 3 0 {name=R1_3 hide_texts=true w=1e-6 l=146.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 322 560 0 1 {name=l10 sig_type=std_logic lab=r1_1 text_size_0=0.2}
C {lab_wire.sym} 412 560 0 1 {name=l11 sig_type=std_logic lab=r1_2 text_size_0=0.2}
C {lab_wire.sym} 502 560 0 1 {name=l12 sig_type=std_logic lab=r1_3 text_size_0=0.2}
C {lab_wire.sym} 625 560 0 1 {name=l13 sig_type=std_logic lab=VQ8 text_size_0=0.2}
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
C {sg13g2_pr/rhigh.sym} 220 1050 0 0 {name=R2B18 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 1050 2 0 {name=R2B19 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 1050 0 0 {name=R2B20 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1050 2 0 {name=R2B21 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 1050 0 0 {name=R2B22 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 1050 2 0 {name=R2B23 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 1050 0 0 {name=R2B24 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 1050 2 0 {name=R2B25 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1050 0 0 {name=R2B26 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 700 1210 0 0 {name=R2B27 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 1210 2 0 {name=R2B28 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 1210 0 0 {name=R2B29 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 1210 2 0 {name=R2B30 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 1210 0 0 {name=R2B31 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 1210 2 0 {name=R2B32 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 1210 0 0 {name=R2B33 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 1210 2 0 {name=R2B34 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 1210 0 0 {name=R2B35 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 232 760 0 1 {name=l14 sig_type=std_logic lab=r2b_1 text_size_0=0.2}
C {lab_wire.sym} 292 700 0 1 {name=l15 sig_type=std_logic lab=r2b_2 text_size_0=0.2}
C {lab_wire.sym} 352 760 0 1 {name=l16 sig_type=std_logic lab=r2b_3 text_size_0=0.2}
C {lab_wire.sym} 412 700 0 1 {name=l17 sig_type=std_logic lab=r2b_4 text_size_0=0.2}
C {lab_wire.sym} 472 760 0 1 {name=l18 sig_type=std_logic lab=r2b_5 text_size_0=0.2}
C {lab_wire.sym} 532 700 0 1 {name=l19 sig_type=std_logic lab=r2b_6 text_size_0=0.2}
C {lab_wire.sym} 592 760 0 1 {name=l20 sig_type=std_logic lab=r2b_7 text_size_0=0.2}
C {lab_wire.sym} 652 700 0 1 {name=l21 sig_type=std_logic lab=r2b_8 text_size_0=0.2}
C {lab_wire.sym} 652 920 0 1 {name=l22 sig_type=std_logic lab=r2b_10 text_size_0=0.2}
C {lab_wire.sym} 592 860 0 1 {name=l23 sig_type=std_logic lab=r2b_11 text_size_0=0.2}
C {lab_wire.sym} 532 920 0 1 {name=l24 sig_type=std_logic lab=r2b_12 text_size_0=0.2}
C {lab_wire.sym} 472 860 0 1 {name=l25 sig_type=std_logic lab=r2b_13 text_size_0=0.2}
C {lab_wire.sym} 412 920 0 1 {name=l26 sig_type=std_logic lab=r2b_14 text_size_0=0.2}
C {lab_wire.sym} 352 860 0 1 {name=l27 sig_type=std_logic lab=r2b_15 text_size_0=0.2}
C {lab_wire.sym} 292 920 0 1 {name=l28 sig_type=std_logic lab=r2b_16 text_size_0=0.2}
C {lab_wire.sym} 232 860 0 1 {name=l29 sig_type=std_logic lab=r2b_17 text_size_0=0.2}
C {lab_wire.sym} 220 960 0 1 {name=l30 sig_type=std_logic lab=r2b_18 text_size_0=0.2}
C {lab_wire.sym} 232 1080 0 1 {name=l31 sig_type=std_logic lab=r2b_19 text_size_0=0.2}
C {lab_wire.sym} 292 1020 0 1 {name=l32 sig_type=std_logic lab=r2b_20 text_size_0=0.2}
C {lab_wire.sym} 352 1080 0 1 {name=l33 sig_type=std_logic lab=r2b_21 text_size_0=0.2}
C {lab_wire.sym} 412 1020 0 1 {name=l34 sig_type=std_logic lab=r2b_22 text_size_0=0.2}
C {lab_wire.sym} 472 1080 0 1 {name=l35 sig_type=std_logic lab=r2b_23 text_size_0=0.2}
C {lab_wire.sym} 532 1020 0 1 {name=l36 sig_type=std_logic lab=r2b_24 text_size_0=0.2}
C {lab_wire.sym} 592 1080 0 1 {name=l37 sig_type=std_logic lab=r2b_25 text_size_0=0.2}
C {lab_wire.sym} 652 1020 0 1 {name=l38 sig_type=std_logic lab=r2b_26 text_size_0=0.2}
C {lab_wire.sym} 700 1120 0 1 {name=l39 sig_type=std_logic lab=r2b_27 text_size_0=0.2}
C {lab_wire.sym} 652 1240 0 1 {name=l40 sig_type=std_logic lab=r2b_28 text_size_0=0.2}
C {lab_wire.sym} 592 1180 0 1 {name=l41 sig_type=std_logic lab=r2b_29 text_size_0=0.2}
C {lab_wire.sym} 532 1240 0 1 {name=l42 sig_type=std_logic lab=r2b_30 text_size_0=0.2}
C {lab_wire.sym} 472 1180 0 1 {name=l43 sig_type=std_logic lab=r2b_31 text_size_0=0.2}
C {lab_wire.sym} 412 1240 0 1 {name=l44 sig_type=std_logic lab=r2b_32 text_size_0=0.2}
C {lab_wire.sym} 352 1180 0 1 {name=l45 sig_type=std_logic lab=r2b_33 text_size_0=0.2}
C {lab_wire.sym} 292 1240 0 1 {name=l46 sig_type=std_logic lab=r2b_34 text_size_0=0.2}
C {lab_wire.sym} 232 1180 0 1 {name=l47 sig_type=std_logic lab=r2b_35 text_size_0=0.2}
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
C {sg13g2_pr/rhigh.sym} 920 1050 0 0 {name=R2A18 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 980 1050 2 0 {name=R2A19 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 1050 0 0 {name=R2A20 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1050 2 0 {name=R2A21 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1160 1050 0 0 {name=R2A22 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1220 1050 2 0 {name=R2A23 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1280 1050 0 0 {name=R2A24 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1340 1050 2 0 {name=R2A25 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 1050 0 0 {name=R2A26 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 1210 0 0 {name=R2A27 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1340 1210 2 0 {name=R2A28 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1280 1210 0 0 {name=R2A29 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1220 1210 2 0 {name=R2A30 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1160 1210 0 0 {name=R2A31 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1100 1210 2 0 {name=R2A32 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1040 1210 0 0 {name=R2A33 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 980 1210 2 0 {name=R2A34 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 920 1210 0 0 {name=R2A35 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 932 760 0 1 {name=l48 sig_type=std_logic lab=r2a_1 text_size_0=0.2}
C {lab_wire.sym} 992 700 0 1 {name=l49 sig_type=std_logic lab=r2a_2 text_size_0=0.2}
C {lab_wire.sym} 1052 760 0 1 {name=l50 sig_type=std_logic lab=r2a_3 text_size_0=0.2}
C {lab_wire.sym} 1112 700 0 1 {name=l51 sig_type=std_logic lab=r2a_4 text_size_0=0.2}
C {lab_wire.sym} 1172 760 0 1 {name=l52 sig_type=std_logic lab=r2a_5 text_size_0=0.2}
C {lab_wire.sym} 1232 700 0 1 {name=l53 sig_type=std_logic lab=r2a_6 text_size_0=0.2}
C {lab_wire.sym} 1292 760 0 1 {name=l54 sig_type=std_logic lab=r2a_7 text_size_0=0.2}
C {lab_wire.sym} 1352 700 0 1 {name=l55 sig_type=std_logic lab=r2a_8 text_size_0=0.2}
C {lab_wire.sym} 1352 920 0 1 {name=l56 sig_type=std_logic lab=r2a_10 text_size_0=0.2}
C {lab_wire.sym} 1292 860 0 1 {name=l57 sig_type=std_logic lab=r2a_11 text_size_0=0.2}
C {lab_wire.sym} 1232 920 0 1 {name=l58 sig_type=std_logic lab=r2a_12 text_size_0=0.2}
C {lab_wire.sym} 1172 860 0 1 {name=l59 sig_type=std_logic lab=r2a_13 text_size_0=0.2}
C {lab_wire.sym} 1112 920 0 1 {name=l60 sig_type=std_logic lab=r2a_14 text_size_0=0.2}
C {lab_wire.sym} 1052 860 0 1 {name=l61 sig_type=std_logic lab=r2a_15 text_size_0=0.2}
C {lab_wire.sym} 992 920 0 1 {name=l62 sig_type=std_logic lab=r2a_16 text_size_0=0.2}
C {lab_wire.sym} 932 860 0 1 {name=l63 sig_type=std_logic lab=r2a_17 text_size_0=0.2}
C {lab_wire.sym} 920 960 0 1 {name=l64 sig_type=std_logic lab=r2a_18 text_size_0=0.2}
C {lab_wire.sym} 932 1080 0 1 {name=l65 sig_type=std_logic lab=r2a_19 text_size_0=0.2}
C {lab_wire.sym} 992 1020 0 1 {name=l66 sig_type=std_logic lab=r2a_20 text_size_0=0.2}
C {lab_wire.sym} 1052 1080 0 1 {name=l67 sig_type=std_logic lab=r2a_21 text_size_0=0.2}
C {lab_wire.sym} 1112 1020 0 1 {name=l68 sig_type=std_logic lab=r2a_22 text_size_0=0.2}
C {lab_wire.sym} 1172 1080 0 1 {name=l69 sig_type=std_logic lab=r2a_23 text_size_0=0.2}
C {lab_wire.sym} 1232 1020 0 1 {name=l70 sig_type=std_logic lab=r2a_24 text_size_0=0.2}
C {lab_wire.sym} 1292 1080 0 1 {name=l71 sig_type=std_logic lab=r2a_25 text_size_0=0.2}
C {lab_wire.sym} 1352 1020 0 1 {name=l72 sig_type=std_logic lab=r2a_26 text_size_0=0.2}
C {lab_wire.sym} 1400 1120 0 1 {name=l73 sig_type=std_logic lab=r2a_27 text_size_0=0.2}
C {lab_wire.sym} 1352 1240 0 1 {name=l74 sig_type=std_logic lab=r2a_28 text_size_0=0.2}
C {lab_wire.sym} 1292 1180 0 1 {name=l75 sig_type=std_logic lab=r2a_29 text_size_0=0.2}
C {lab_wire.sym} 1232 1240 0 1 {name=l76 sig_type=std_logic lab=r2a_30 text_size_0=0.2}
C {lab_wire.sym} 1172 1180 0 1 {name=l77 sig_type=std_logic lab=r2a_31 text_size_0=0.2}
C {lab_wire.sym} 1112 1240 0 1 {name=l78 sig_type=std_logic lab=r2a_32 text_size_0=0.2}
C {lab_wire.sym} 1052 1180 0 1 {name=l79 sig_type=std_logic lab=r2a_33 text_size_0=0.2}
C {lab_wire.sym} 992 1240 0 1 {name=l80 sig_type=std_logic lab=r2a_34 text_size_0=0.2}
C {lab_wire.sym} 932 1180 0 1 {name=l81 sig_type=std_logic lab=r2a_35 text_size_0=0.2}
C {lab_wire.sym} 1300 650 0 1 {name=l82 sig_type=std_logic lab=r3top text_size_0=0.2}
C {sg13g2_pr/rhigh.sym} 1500 730 0 0 {name=R3_0 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 730 2 0 {name=R3_1 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1620 730 0 0 {name=R3_2 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1680 730 2 0 {name=R3_3 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1740 730 0 0 {name=R3_4 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 730 2 0 {name=R3_5 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1860 730 0 0 {name=R3_6 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1860 890 0 0 {name=R3_7 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 890 2 0 {name=R3_8 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1740 890 0 0 {name=R3_9 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1680 890 2 0 {name=R3_10 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1620 890 0 0 {name=R3_11 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 890 2 0 {name=R3_12 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 890 0 0 {name=R3_13 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1500 1050 0 0 {name=R3_14 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 1050 2 0 {name=R3_15 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1620 1050 0 0 {name=R3_16 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1680 1050 2 0 {name=R3_17 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1740 1050 0 0 {name=R3_18 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 1050 2 0 {name=R3_19 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1860 1050 0 0 {name=R3_20 hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1512 760 0 1 {name=l83 sig_type=std_logic lab=r3_1 text_size_0=0.2}
C {lab_wire.sym} 1572 700 0 1 {name=l84 sig_type=std_logic lab=r3_2 text_size_0=0.2}
C {lab_wire.sym} 1632 760 0 1 {name=l85 sig_type=std_logic lab=r3_3 text_size_0=0.2}
C {lab_wire.sym} 1692 700 0 1 {name=l86 sig_type=std_logic lab=r3_4 text_size_0=0.2}
C {lab_wire.sym} 1752 760 0 1 {name=l87 sig_type=std_logic lab=r3_5 text_size_0=0.2}
C {lab_wire.sym} 1812 700 0 1 {name=l88 sig_type=std_logic lab=r3_6 text_size_0=0.2}
C {lab_wire.sym} 1812 920 0 1 {name=l89 sig_type=std_logic lab=r3_8 text_size_0=0.2}
C {lab_wire.sym} 1752 860 0 1 {name=l90 sig_type=std_logic lab=r3_9 text_size_0=0.2}
C {lab_wire.sym} 1692 920 0 1 {name=l91 sig_type=std_logic lab=r3_10 text_size_0=0.2}
C {lab_wire.sym} 1632 860 0 1 {name=l92 sig_type=std_logic lab=r3_11 text_size_0=0.2}
C {lab_wire.sym} 1572 920 0 1 {name=l93 sig_type=std_logic lab=r3_12 text_size_0=0.2}
C {lab_wire.sym} 1512 860 0 1 {name=l94 sig_type=std_logic lab=r3_13 text_size_0=0.2}
C {lab_wire.sym} 1500 960 0 1 {name=l95 sig_type=std_logic lab=r3_14 text_size_0=0.2}
C {lab_wire.sym} 1512 1080 0 1 {name=l96 sig_type=std_logic lab=r3_15 text_size_0=0.2}
C {lab_wire.sym} 1572 1020 0 1 {name=l97 sig_type=std_logic lab=r3_16 text_size_0=0.2}
C {lab_wire.sym} 1632 1080 0 1 {name=l98 sig_type=std_logic lab=r3_17 text_size_0=0.2}
C {lab_wire.sym} 1692 1020 0 1 {name=l99 sig_type=std_logic lab=r3_18 text_size_0=0.2}
C {lab_wire.sym} 1752 1080 0 1 {name=l100 sig_type=std_logic lab=r3_19 text_size_0=0.2}
C {lab_wire.sym} 1812 1020 0 1 {name=l101 sig_type=std_logic lab=r3_20 text_size_0=0.2}
C {sg13g2_pr/cap_cmim.sym} 130 780 0 0 {name=CTB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 780 0 0 {name=CTA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 560 0 0 {name=CVA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 590 3 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1960 840 0 0 {name=CREF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {CORE MIRROR} -100 -70 0 0 0.3 0.3 {}
T {54u/10u ng=6, W/L 5.4 for a low VSG,} 560 130 0 0 0.2 0.2 {}
T {so VG stays high enough at 0.72 V} 560 150 0 0 0.2 0.2 {}
T {matches M1} 240 130 0 0 0.2 0.2 {}
T {matches M1, its drain} 1140 130 0 0 0.2 0.2 {}
T {held near VA by R3} 1140 150 0 0 0.2 0.2 {}
T {BIAS COPIES} 1380 -70 0 0 0.3 0.3 {}
T {0.67 I, OTA tail} 1400 240 0 0 0.2 0.2 {}
T {0.67 I, comparator} 1600 240 0 0 0.2 0.2 {}
T {0.5 I, start-up sense} 1800 240 0 0 0.2 0.2 {}
T {L = 2u keeps VG's load small} 1400 270 0 0 0.2 0.2 {}
T {about 12 nA, timer ramp} 2060 340 0 0 0.2 0.2 {}
T {VG follows VDD steps; 40 um holds VREF within 14 mV of a 1 us fall to 0.72 V and settles it after} 2240 150 0 0 0.2 0.2 {}
T {BIPOLAR ARRAY} 700 440 0 0 0.3 0.3 {}
T {Q1 32 units, Q8 256 units of Nx = 2,} 700 645 0 0 0.2 0.2 {}
T {lower density for headroom} 700 665 0 0 0.2 0.2 {}
T {R1_0 to R1_3, four 146 um units,} 240 480 0 0 0.2 0.2 {}
T {PTAT current at half of gvw_ref_core} 240 500 0 0 0.2 0.2 {}
T {RESISTORS, ONE 240k UNIT OF RHIGH 1u x 162.25u} 200 1380 0 0 0.3 0.3 {}
T {R2B0 to R2B35, 36 units, VBS 27 units up (a = 0.75)} 220 1350 0 0 0.2 0.2 {}
T {R2A0 to R2A35, 36 units, VAS 27 units up} 920 1350 0 0 0.2 0.2 {}
T {R3_0 to R3_20, 21 units, VREF 14 units up, about 0.40 V} 1500 1350 0 0 0.2 0.2 {}
T {CTB, CTA 1.9 pF bypass the upper part of the split,} 130 1160 0 0 0.2 0.2 {}
T {so the taps follow VA and VB at the loop's crossover} 130 1180 0 0 0.2 0.2 {}
T {CVA 1.0 pF, slows VA against the 256-unit VQ8 node} 1080 540 0 0 0.2 0.2 {}
T {CREF 0.6 pF, the tap's R C under 3 us at slow, -40 C} 1990 880 0 0 0.2 0.2 {}
N -100 0 220 0 {}
N -100 1320 220 1320 {}
N 100 180 180 180 {}
N 130 640 130 750 {}
N 130 640 220 640 {}
N 130 810 700 810 {}
N 180 80 180 180 {}
N 220 0 220 50 {}
N 220 0 330 0 {}
N 220 80 330 80 {}
N 220 110 220 450 {}
N 220 450 220 560 {}
N 220 450 260 450 {}
N 220 560 220 640 {}
N 220 560 250 560 {}
N 220 640 220 700 {}
N 220 760 280 760 {}
N 220 860 280 860 {}
N 220 920 220 1020 {}
N 220 1080 280 1080 {}
N 220 1180 280 1180 {}
N 220 1240 220 1320 {}
N 220 1320 920 1320 {}
N 280 700 340 700 {}
N 280 920 340 920 {}
N 280 1020 340 1020 {}
N 280 1240 340 1240 {}
N 310 560 340 560 {}
N 330 0 330 80 {}
N 330 0 520 0 {}
N 340 760 400 760 {}
N 340 860 400 860 {}
N 340 1080 400 1080 {}
N 340 1180 400 1180 {}
N 400 560 430 560 {}
N 400 700 460 700 {}
N 400 920 460 920 {}
N 400 1020 460 1020 {}
N 400 1240 460 1240 {}
N 460 760 520 760 {}
N 460 860 520 860 {}
N 460 1080 520 1080 {}
N 460 1180 520 1180 {}
N 490 560 520 560 {}
N 520 0 520 50 {}
N 520 0 630 0 {}
N 520 80 630 80 {}
N 520 110 520 400 {}
N 520 400 520 530 {}
N 520 400 920 400 {}
N 520 530 680 530 {}
N 520 700 580 700 {}
N 520 920 580 920 {}
N 520 1020 580 1020 {}
N 520 1240 580 1240 {}
N 580 560 680 560 {}
N 580 760 640 760 {}
N 580 860 640 860 {}
N 580 1080 640 1080 {}
N 580 1180 640 1180 {}
N 630 0 630 80 {}
N 630 0 1120 0 {}
N 640 590 680 590 {}
N 640 700 700 700 {}
N 640 920 700 920 {}
N 640 1020 700 1020 {}
N 640 1240 700 1240 {}
N 700 760 700 810 {}
N 700 810 700 860 {}
N 700 810 760 810 {}
N 700 1080 700 1180 {}
N 860 480 860 750 {}
N 860 480 920 480 {}
N 860 810 1400 810 {}
N 920 400 920 480 {}
N 920 400 960 400 {}
N 920 480 920 700 {}
N 920 480 1000 480 {}
N 920 760 980 760 {}
N 920 860 980 860 {}
N 920 920 920 1020 {}
N 920 1080 980 1080 {}
N 920 1180 980 1180 {}
N 920 1240 920 1320 {}
N 920 1320 1860 1320 {}
N 980 700 1040 700 {}
N 980 920 1040 920 {}
N 980 1020 1040 1020 {}
N 980 1240 1040 1240 {}
N 1000 480 1000 530 {}
N 1040 760 1100 760 {}
N 1040 860 1100 860 {}
N 1040 1080 1100 1080 {}
N 1040 1180 1100 1180 {}
N 1100 700 1160 700 {}
N 1100 920 1160 920 {}
N 1100 1020 1160 1020 {}
N 1100 1240 1160 1240 {}
N 1120 0 1120 50 {}
N 1120 0 1230 0 {}
N 1120 80 1230 80 {}
N 1120 110 1120 650 {}
N 1120 650 1500 650 {}
N 1160 760 1220 760 {}
N 1160 860 1220 860 {}
N 1160 1080 1220 1080 {}
N 1160 1180 1220 1180 {}
N 1220 700 1280 700 {}
N 1220 920 1280 920 {}
N 1220 1020 1280 1020 {}
N 1220 1240 1280 1240 {}
N 1230 0 1230 80 {}
N 1230 0 1420 0 {}
N 1280 760 1340 760 {}
N 1280 860 1340 860 {}
N 1280 1080 1340 1080 {}
N 1280 1180 1340 1180 {}
N 1340 700 1400 700 {}
N 1340 920 1400 920 {}
N 1340 1020 1400 1020 {}
N 1340 1240 1400 1240 {}
N 1400 760 1400 810 {}
N 1400 810 1400 860 {}
N 1400 810 1460 810 {}
N 1400 1080 1400 1180 {}
N 1420 0 1420 50 {}
N 1420 0 1620 0 {}
N 1420 50 1420 80 {}
N 1420 110 1420 200 {}
N 1420 200 1440 200 {}
N 1500 650 1500 700 {}
N 1500 760 1560 760 {}
N 1500 860 1560 860 {}
N 1500 920 1500 1020 {}
N 1500 1080 1560 1080 {}
N 1560 700 1620 700 {}
N 1560 920 1620 920 {}
N 1560 1020 1620 1020 {}
N 1620 0 1620 50 {}
N 1620 0 1820 0 {}
N 1620 50 1620 80 {}
N 1620 110 1620 200 {}
N 1620 200 1640 200 {}
N 1620 760 1680 760 {}
N 1620 860 1680 860 {}
N 1620 1080 1680 1080 {}
N 1680 700 1740 700 {}
N 1680 920 1740 920 {}
N 1680 1020 1740 1020 {}
N 1740 760 1800 760 {}
N 1740 860 1800 860 {}
N 1740 1080 1800 1080 {}
N 1800 700 1860 700 {}
N 1800 920 1860 920 {}
N 1800 1020 1860 1020 {}
N 1820 0 1820 50 {}
N 1820 0 2020 0 {}
N 1820 50 1820 80 {}
N 1820 110 1820 200 {}
N 1820 200 1840 200 {}
N 1860 760 1860 810 {}
N 1860 810 1860 860 {}
N 1860 810 1960 810 {}
N 1860 1080 1860 1320 {}
N 1860 1320 1960 1320 {}
N 1960 810 2040 810 {}
N 1960 870 1960 1320 {}
N 1980 80 1980 180 {}
N 2020 0 2020 50 {}
N 2020 0 2130 0 {}
N 2020 80 2130 80 {}
N 2020 110 2020 150 {}
N 2020 180 2130 180 {}
N 2020 210 2020 300 {}
N 2020 300 2040 300 {}
N 2130 0 2130 80 {}
N 2130 0 2200 0 {}
N 2130 80 2130 180 {}
N 2200 0 2200 50 {}
