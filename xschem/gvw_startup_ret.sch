v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 1300 0 0 {name=p2 lab=VSS}
C {iopin.sym} 2540 640 2 0 {name=p3 lab=VG}
C {ipin.sym} -100 60 0 0 {name=p4 lab=ISENSE}
C {ipin.sym} 3000 400 0 0 {name=p5 lab=OTA_MIR}
C {ipin.sym} 3000 1000 0 0 {name=p6 lab=OTA_BIAS}
C {opin.sym} 4100 600 0 0 {name=p7 lab=REF_OK}
C {sg13g2_pr/rhigh.sym} 100 130 0 0 {name=RX0 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 130 2 0 {name=RX1 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 130 0 0 {name=RX2 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 130 2 0 {name=RX3 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 130 0 0 {name=RX4 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 130 2 0 {name=RX5 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 130 0 0 {name=RX6 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 130 2 0 {name=RX7 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 130 0 0 {name=RX8 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 290 0 0 {name=RX9 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 290 2 0 {name=RX10 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 290 0 0 {name=RX11 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 290 2 0 {name=RX12 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 290 0 0 {name=RX13 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 290 2 0 {name=RX14 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 290 0 0 {name=RX15 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 290 2 0 {name=RX16 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 290 0 0 {name=RX17 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 450 0 0 {name=RX18 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 450 2 0 {name=RX19 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 450 0 0 {name=RX20 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 450 2 0 {name=RX21 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 450 0 0 {name=RX22 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 450 2 0 {name=RX23 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 450 0 0 {name=RX24 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 450 2 0 {name=RX25 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 450 0 0 {name=RX26 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 580 610 0 0 {name=RX27 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 610 2 0 {name=RX28 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 460 610 0 0 {name=RX29 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 610 2 0 {name=RX30 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 610 0 0 {name=RX31 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 280 610 2 0 {name=RX32 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 610 0 0 {name=RX33 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 160 610 2 0 {name=RX34 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 100 610 0 0 {name=RX35 hide_texts=true w=1e-6 l=324.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 100 1150 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 320 1150 0 0 {name=QY0 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 480 1150 0 0 {name=QY1 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 640 1150 0 0 {name=QY2 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 800 1150 0 0 {name=QY3 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 960 1150 0 0 {name=QY4 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1120 1150 0 0 {name=QY5 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1280 1150 0 0 {name=QY6 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1440 1150 0 0 {name=QY7 model=npn13G2 spiceprefix=X Nx=2 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=MONA l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MONB l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=MONC l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 380 0 0 {name=MOND l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MONE l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 580 0 0 {name=MONF l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MONG l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MONH l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 80 0 0 {name=MONI l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 180 0 0 {name=MONJ l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 280 0 0 {name=MONK l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 380 0 0 {name=MONL l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=MONM l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 580 0 0 {name=MONN l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 680 0 0 {name=MONO l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=MONP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 80 0 0 {name=MPB1 l=10u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.862p ad=2.862p ps=17.26u pd=17.26u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 80 0 1 {name=MPB2 l=10u w=21.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.184p ad=5.184p ps=30.24u pd=30.24u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 180 0 1 {name=MPBS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/cap_cmim.sym} 1280 500 0 0 {name=CNB model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MSUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MSUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/rhigh.sym} 2620 900 0 0 {name=RSU hide_texts=true w=1e-6 l=162.25e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 700 0 0 {name=MI3P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 800 0 0 {name=MI3N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 700 0 0 {name=MDS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 800 0 0 {name=MD l=2u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.45p ad=18.45p ps=103.1u pd=103.1u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 400 0 0 {name=MPAA l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.67p ps=12.34u pd=12.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 500 0 0 {name=MPAB l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.67p ad=1.67p ps=12.34u pd=12.34u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 700 0 0 {name=MNA l=10u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.265p ad=0.265p ps=2.56u pd=2.56u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MNAXA l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 800 0 0 {name=MNAXB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 900 0 1 {name=MNAS l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 700 0 0 {name=MPDRA l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=MPDRB l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 900 0 0 {name=MPDRC l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1000 0 0 {name=MPDRD l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=MI1P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MI1N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 400 0 0 {name=MG1P l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 400 0 1 {name=MG2P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 700 0 0 {name=MG1N l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 800 0 0 {name=MG2N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 500 0 0 {name=MI2P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 700 0 0 {name=MI2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/cap_cpara.sym} 20 130 0 0 {name=CWRX model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1840 1140 0 0 {name=CWNB model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3020 700 0 0 {name=CWNA model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2260 1100 0 0 {name=CWOKB model=cparasitic C=20f spiceprefix=X}
C {lab_wire.sym} 112 160 0 1 {name=l1 sig_type=std_logic lab=rx_1 text_size_0=0.2}
C {lab_wire.sym} 172 100 0 1 {name=l2 sig_type=std_logic lab=rx_2 text_size_0=0.2}
C {lab_wire.sym} 232 160 0 1 {name=l3 sig_type=std_logic lab=rx_3 text_size_0=0.2}
C {lab_wire.sym} 292 100 0 1 {name=l4 sig_type=std_logic lab=rx_4 text_size_0=0.2}
C {lab_wire.sym} 352 160 0 1 {name=l5 sig_type=std_logic lab=rx_5 text_size_0=0.2}
C {lab_wire.sym} 412 100 0 1 {name=l6 sig_type=std_logic lab=rx_6 text_size_0=0.2}
C {lab_wire.sym} 472 160 0 1 {name=l7 sig_type=std_logic lab=rx_7 text_size_0=0.2}
C {lab_wire.sym} 532 100 0 1 {name=l8 sig_type=std_logic lab=rx_8 text_size_0=0.2}
C {lab_wire.sym} 580 220 0 1 {name=l9 sig_type=std_logic lab=rx_9 text_size_0=0.2}
C {lab_wire.sym} 532 320 0 1 {name=l10 sig_type=std_logic lab=rx_10 text_size_0=0.2}
C {lab_wire.sym} 472 260 0 1 {name=l11 sig_type=std_logic lab=rx_11 text_size_0=0.2}
C {lab_wire.sym} 412 320 0 1 {name=l12 sig_type=std_logic lab=rx_12 text_size_0=0.2}
C {lab_wire.sym} 352 260 0 1 {name=l13 sig_type=std_logic lab=rx_13 text_size_0=0.2}
C {lab_wire.sym} 292 320 0 1 {name=l14 sig_type=std_logic lab=rx_14 text_size_0=0.2}
C {lab_wire.sym} 232 260 0 1 {name=l15 sig_type=std_logic lab=rx_15 text_size_0=0.2}
C {lab_wire.sym} 172 320 0 1 {name=l16 sig_type=std_logic lab=rx_16 text_size_0=0.2}
C {lab_wire.sym} 112 260 0 1 {name=l17 sig_type=std_logic lab=rx_17 text_size_0=0.2}
C {lab_wire.sym} 100 380 0 1 {name=l18 sig_type=std_logic lab=rx_18 text_size_0=0.2}
C {lab_wire.sym} 112 480 0 1 {name=l19 sig_type=std_logic lab=rx_19 text_size_0=0.2}
C {lab_wire.sym} 172 420 0 1 {name=l20 sig_type=std_logic lab=rx_20 text_size_0=0.2}
C {lab_wire.sym} 232 480 0 1 {name=l21 sig_type=std_logic lab=rx_21 text_size_0=0.2}
C {lab_wire.sym} 292 420 0 1 {name=l22 sig_type=std_logic lab=rx_22 text_size_0=0.2}
C {lab_wire.sym} 352 480 0 1 {name=l23 sig_type=std_logic lab=rx_23 text_size_0=0.2}
C {lab_wire.sym} 412 420 0 1 {name=l24 sig_type=std_logic lab=rx_24 text_size_0=0.2}
C {lab_wire.sym} 472 480 0 1 {name=l25 sig_type=std_logic lab=rx_25 text_size_0=0.2}
C {lab_wire.sym} 532 420 0 1 {name=l26 sig_type=std_logic lab=rx_26 text_size_0=0.2}
C {lab_wire.sym} 580 540 0 1 {name=l27 sig_type=std_logic lab=rx_27 text_size_0=0.2}
C {lab_wire.sym} 532 640 0 1 {name=l28 sig_type=std_logic lab=rx_28 text_size_0=0.2}
C {lab_wire.sym} 472 580 0 1 {name=l29 sig_type=std_logic lab=rx_29 text_size_0=0.2}
C {lab_wire.sym} 412 640 0 1 {name=l30 sig_type=std_logic lab=rx_30 text_size_0=0.2}
C {lab_wire.sym} 352 580 0 1 {name=l31 sig_type=std_logic lab=rx_31 text_size_0=0.2}
C {lab_wire.sym} 292 640 0 1 {name=l32 sig_type=std_logic lab=rx_32 text_size_0=0.2}
C {lab_wire.sym} 232 580 0 1 {name=l33 sig_type=std_logic lab=rx_33 text_size_0=0.2}
C {lab_wire.sym} 172 640 0 1 {name=l34 sig_type=std_logic lab=rx_34 text_size_0=0.2}
C {lab_wire.sym} 112 580 0 1 {name=l35 sig_type=std_logic lab=rx_35 text_size_0=0.2}
C {lab_pin.sym} 100 680 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1090 0 0 {name=l38 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 300 1150 0 0 {name=l39 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 460 1150 0 0 {name=l40 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 620 1150 0 0 {name=l41 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 780 1150 0 0 {name=l42 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 940 1150 0 0 {name=l43 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 1100 1150 0 0 {name=l44 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 1260 1150 0 0 {name=l45 sig_type=std_logic lab=ISENSE}
C {lab_pin.sym} 1420 1150 0 0 {name=l46 sig_type=std_logic lab=ISENSE}
C {lab_wire.sym} 1600 1050 0 1 {name=l47 sig_type=std_logic lab=nb text_size_0=0.2}
C {lab_wire.sym} 820 135 0 1 {name=l48 sig_type=std_logic lab=mon_1 text_size_0=0.2}
C {lab_wire.sym} 820 235 0 1 {name=l49 sig_type=std_logic lab=mon_2 text_size_0=0.2}
C {lab_wire.sym} 820 335 0 1 {name=l50 sig_type=std_logic lab=mon_3 text_size_0=0.2}
C {lab_wire.sym} 820 435 0 1 {name=l51 sig_type=std_logic lab=mon_4 text_size_0=0.2}
C {lab_wire.sym} 820 535 0 1 {name=l52 sig_type=std_logic lab=mon_5 text_size_0=0.2}
C {lab_wire.sym} 820 635 0 1 {name=l53 sig_type=std_logic lab=mon_6 text_size_0=0.2}
C {lab_wire.sym} 820 735 0 1 {name=l54 sig_type=std_logic lab=mon_7 text_size_0=0.2}
C {lab_wire.sym} 1120 135 0 1 {name=l55 sig_type=std_logic lab=mon_9 text_size_0=0.2}
C {lab_wire.sym} 1120 235 0 1 {name=l56 sig_type=std_logic lab=mon_10 text_size_0=0.2}
C {lab_wire.sym} 1120 335 0 1 {name=l57 sig_type=std_logic lab=mon_11 text_size_0=0.2}
C {lab_wire.sym} 1120 435 0 1 {name=l58 sig_type=std_logic lab=mon_12 text_size_0=0.2}
C {lab_wire.sym} 1120 535 0 1 {name=l59 sig_type=std_logic lab=mon_13 text_size_0=0.2}
C {lab_wire.sym} 1120 635 0 1 {name=l60 sig_type=std_logic lab=mon_14 text_size_0=0.2}
C {lab_wire.sym} 1120 735 0 1 {name=l61 sig_type=std_logic lab=mon_15 text_size_0=0.2}
C {lab_wire.sym} 900 840 0 1 {name=l62 sig_type=std_logic lab=mon_8 text_size_0=0.2}
C {lab_pin.sym} 780 830 3 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 830 3 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 80 0 0 {name=l65 sig_type=std_logic lab=VG}
C {lab_wire.sym} 1680 135 0 0 {name=l66 sig_type=std_logic lab=pb text_size_0=0.2}
C {lab_pin.sym} 1720 80 0 1 {name=l67 sig_type=std_logic lab=VG}
C {lab_wire.sym} 1980 755 0 1 {name=l68 sig_type=std_logic lab=mpdr_1 text_size_0=0.2}
C {lab_wire.sym} 1980 855 0 1 {name=l69 sig_type=std_logic lab=mpdr_2 text_size_0=0.2}
C {lab_wire.sym} 1980 955 0 1 {name=l70 sig_type=std_logic lab=mpdr_3 text_size_0=0.2}
C {lab_pin.sym} 1980 640 0 1 {name=l71 sig_type=std_logic lab=REF_OK}
C {lab_wire.sym} 2220 755 0 1 {name=l72 sig_type=std_logic lab=okb text_size_0=0.2}
C {lab_pin.sym} 2220 640 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2440 755 0 1 {name=l74 sig_type=std_logic lab=sun text_size_0=0.2}
C {lab_pin.sym} 2440 640 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 755 0 1 {name=l76 sig_type=std_logic lab=msu_1 text_size_0=0.2}
C {lab_wire.sym} 2620 855 0 1 {name=l77 sig_type=std_logic lab=sud text_size_0=0.2}
C {lab_wire.sym} 2880 755 0 1 {name=l78 sig_type=std_logic lab=mds text_size_0=0.2}
C {lab_pin.sym} 2880 640 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 860 0 0 {name=l80 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2990 800 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3120 455 0 1 {name=l82 sig_type=std_logic lab=mpa_1 text_size_0=0.2}
C {lab_pin.sym} 3120 340 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 700 0 0 {name=l84 sig_type=std_logic lab=OTA_BIAS}
C {lab_wire.sym} 3320 755 0 1 {name=l85 sig_type=std_logic lab=mnax_1 text_size_0=0.2}
C {lab_wire.sym} 3200 600 0 1 {name=l86 sig_type=std_logic lab=na text_size_0=0.2}
C {lab_pin.sym} 3430 800 3 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3320 855 0 0 {name=l88 sig_type=std_logic lab=nax text_size_0=0.2}
C {lab_wire.sym} 3640 755 0 1 {name=l89 sig_type=std_logic lab=ng_1 text_size_0=0.2}
C {lab_pin.sym} 3640 340 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3800 340 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3700 480 0 1 {name=l92 sig_type=std_logic lab=refn text_size_0=0.2}
C {lab_pin.sym} 3750 700 3 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 440 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {VBE OVER R SENSE} -100 -70 0 0 0.3 0.3 {}
T {RX0 to RX35, 36 rhigh units of 1u x 324.5u, twice R2 for half the core current, trips above VBE/R2} 100 700 0 0 0.2 0.2 {}
T {QX one Nx=2 unit, lower density keeps ISENSE 0.1 V under VDD at the rising threshold} 20 1230 0 0 0.2 0.2 {}
T {QY0 to QY7, 8 Nx=2 units, mirror gain} 300 1230 0 0 0.2 0.2 {}
T {NB PULL-UPS} 800 -70 0 0 0.3 0.3 {}
T {always-on} 1020 900 0 0 0.2 0.2 {}
T {pull-up} 1020 920 0 0 0.2 0.2 {}
T {0.2 I reference, W/L 1.08 against M1's 5.4} 1410 150 0 0 0.2 0.2 {}
T {0.4 I, hysteresis} 1740 110 0 0 0.2 0.2 {}
T {on until the sense trips} 1740 230 0 0 0.2 0.2 {}
T {nb follows} 1290 580 0 0 0.2 0.2 {}
T {a fast VDD edge} 1290 600 0 0 0.2 0.2 {}
T {REF_OK LOGIC} 1900 400 0 0 0.3 0.3 {}
T {MPDRA to MPDRD hold REF_OK low} 1900 440 0 0 0.2 0.2 {}
T {until the sense trips} 1900 460 0 0 0.2 0.2 {}
T {MI1P, MI1N long channel, slow input} 1900 500 0 0 0.2 0.2 {}
T {START-UP PULL-DOWN AND CLAMP} 2420 400 0 0 0.3 0.3 {}
T {MI3P start-up drive} 2420 440 0 0 0.2 0.2 {}
T {MSUA, MSUB short channel, 0.7 nA off at fast, 85 C, where 1u ones leaked 3.5 nA from VG} 2420 460 0 0 0.2 0.2 {}
T {RSU one unit, sink tracks the core} 2420 480 0 0 0.2 0.2 {}
T {MDS clamp switch} 2420 500 0 0 0.2 0.2 {}
T {MD 8 x M1 (W/L 45 against 5.4), lands above the sense trip} 2420 520 0 0 0.2 0.2 {}
T {REGULATION SENSE} 3000 120 0 0 0.3 0.3 {}
T {MPAA, MPAB 8 x sense load} 3000 160 0 0 0.2 0.2 {}
T {MNA REF_OK falls below 0.33 split} 3000 180 0 0 0.2 0.2 {}
T {MNAXA, MNAXB REF_OK rises above 0.42 split} 3000 200 0 0 0.2 0.2 {}
T {MNAS on while REF_OK low} 3000 220 0 0 0.2 0.2 {}
T {MG1P to MG2N NAND} 3560 120 0 0 0.2 0.2 {}
T {MI2P, MI2N output driver} 3560 140 0 0 0.2 0.2 {}
N -100 0 820 0 {}
N 820 0 930 0 {}
N 930 0 1230 0 {}
N 1230 0 1280 0 {}
N 1280 0 1400 0 {}
N 1400 0 1570 0 {}
N 1570 0 1680 0 {}
N -100 1300 120 1300 {}
N 120 1300 340 1300 {}
N 340 1300 500 1300 {}
N 500 1300 660 1300 {}
N 660 1300 820 1300 {}
N 820 1300 980 1300 {}
N 980 1300 1140 1300 {}
N 1140 1300 1300 1300 {}
N 1300 1300 1460 1300 {}
N 1460 1300 1840 1300 {}
N 1840 1300 1980 1300 {}
N 1980 1300 2090 1300 {}
N 2090 1300 2220 1300 {}
N 2220 1300 2260 1300 {}
N 2260 1300 2440 1300 {}
N 2440 1300 2620 1300 {}
N 2620 1300 2730 1300 {}
N 2730 1300 3020 1300 {}
N 3020 1300 3120 1300 {}
N 3120 1300 3320 1300 {}
N 3320 1300 3640 1300 {}
N 3640 1300 4020 1300 {}
N -100 60 20 60 {}
N 20 60 100 60 {}
N 100 60 100 100 {}
N 100 160 112 160 {}
N 112 160 160 160 {}
N 160 100 172 100 {}
N 172 100 220 100 {}
N 220 160 232 160 {}
N 232 160 280 160 {}
N 280 100 292 100 {}
N 292 100 340 100 {}
N 340 160 352 160 {}
N 352 160 400 160 {}
N 400 100 412 100 {}
N 412 100 460 100 {}
N 460 160 472 160 {}
N 472 160 520 160 {}
N 520 100 532 100 {}
N 532 100 580 100 {}
N 580 160 580 220 {}
N 580 220 580 260 {}
N 520 320 532 320 {}
N 532 320 580 320 {}
N 460 260 472 260 {}
N 472 260 520 260 {}
N 400 320 412 320 {}
N 412 320 460 320 {}
N 340 260 352 260 {}
N 352 260 400 260 {}
N 280 320 292 320 {}
N 292 320 340 320 {}
N 220 260 232 260 {}
N 232 260 280 260 {}
N 160 320 172 320 {}
N 172 320 220 320 {}
N 100 260 112 260 {}
N 112 260 160 260 {}
N 100 320 100 380 {}
N 100 380 100 420 {}
N 100 480 112 480 {}
N 112 480 160 480 {}
N 160 420 172 420 {}
N 172 420 220 420 {}
N 220 480 232 480 {}
N 232 480 280 480 {}
N 280 420 292 420 {}
N 292 420 340 420 {}
N 340 480 352 480 {}
N 352 480 400 480 {}
N 400 420 412 420 {}
N 412 420 460 420 {}
N 460 480 472 480 {}
N 472 480 520 480 {}
N 520 420 532 420 {}
N 532 420 580 420 {}
N 580 480 580 540 {}
N 580 540 580 580 {}
N 520 640 532 640 {}
N 532 640 580 640 {}
N 460 580 472 580 {}
N 472 580 520 580 {}
N 400 640 412 640 {}
N 412 640 460 640 {}
N 340 580 352 580 {}
N 352 580 400 580 {}
N 280 640 292 640 {}
N 292 640 340 640 {}
N 220 580 232 580 {}
N 232 580 280 580 {}
N 160 640 172 640 {}
N 172 640 220 640 {}
N 100 580 112 580 {}
N 112 580 160 580 {}
N 100 640 100 680 {}
N 20 60 20 100 {}
N 20 160 20 200 {}
N 120 1090 120 1120 {}
N 80 1090 120 1090 {}
N 80 1090 80 1150 {}
N 40 1090 80 1090 {}
N 120 1150 120 1180 {}
N 120 1180 120 1300 {}
N 340 1050 340 1120 {}
N 340 1150 340 1180 {}
N 340 1180 340 1300 {}
N 500 1050 500 1120 {}
N 500 1150 500 1180 {}
N 500 1180 500 1300 {}
N 660 1050 660 1120 {}
N 660 1150 660 1180 {}
N 660 1180 660 1300 {}
N 820 1050 820 1120 {}
N 820 1150 820 1180 {}
N 820 1180 820 1300 {}
N 980 1050 980 1120 {}
N 980 1150 980 1180 {}
N 980 1180 980 1300 {}
N 1140 1050 1140 1120 {}
N 1140 1150 1140 1180 {}
N 1140 1180 1140 1300 {}
N 1300 1050 1300 1120 {}
N 1300 1150 1300 1180 {}
N 1300 1180 1300 1300 {}
N 1460 1050 1460 1120 {}
N 1460 1150 1460 1180 {}
N 1460 1180 1460 1300 {}
N 340 1050 500 1050 {}
N 500 1050 660 1050 {}
N 660 1050 820 1050 {}
N 820 1050 980 1050 {}
N 980 1050 1120 1050 {}
N 1120 1050 1140 1050 {}
N 1140 1050 1280 1050 {}
N 1280 1050 1300 1050 {}
N 1300 1050 1400 1050 {}
N 1400 1050 1460 1050 {}
N 1460 1050 1600 1050 {}
N 1600 1050 1680 1050 {}
N 1680 1050 1840 1050 {}
N 1840 1050 1900 1050 {}
N 1900 600 1900 1050 {}
N 1900 600 1940 600 {}
N 1940 600 1980 600 {}
N 1840 1050 1840 1110 {}
N 1840 1170 1840 1300 {}
N 820 110 820 135 {}
N 820 135 820 150 {}
N 820 210 820 235 {}
N 820 235 820 250 {}
N 820 310 820 335 {}
N 820 335 820 350 {}
N 820 410 820 435 {}
N 820 435 820 450 {}
N 820 510 820 535 {}
N 820 535 820 550 {}
N 820 610 820 635 {}
N 820 635 820 650 {}
N 820 710 820 735 {}
N 820 735 820 750 {}
N 780 80 780 180 {}
N 780 180 780 280 {}
N 780 280 780 380 {}
N 780 380 780 480 {}
N 780 480 780 580 {}
N 780 580 780 680 {}
N 780 680 780 780 {}
N 1120 110 1120 135 {}
N 1120 135 1120 150 {}
N 1120 210 1120 235 {}
N 1120 235 1120 250 {}
N 1120 310 1120 335 {}
N 1120 335 1120 350 {}
N 1120 410 1120 435 {}
N 1120 435 1120 450 {}
N 1120 510 1120 535 {}
N 1120 535 1120 550 {}
N 1120 610 1120 635 {}
N 1120 635 1120 650 {}
N 1120 710 1120 735 {}
N 1120 735 1120 750 {}
N 1080 80 1080 180 {}
N 1080 180 1080 280 {}
N 1080 280 1080 380 {}
N 1080 380 1080 480 {}
N 1080 480 1080 580 {}
N 1080 580 1080 680 {}
N 1080 680 1080 780 {}
N 820 0 820 50 {}
N 820 810 820 840 {}
N 820 840 900 840 {}
N 900 840 1000 840 {}
N 1000 30 1000 840 {}
N 1000 30 1120 30 {}
N 1120 30 1120 50 {}
N 820 80 930 80 {}
N 820 180 930 180 {}
N 820 280 930 280 {}
N 820 380 930 380 {}
N 820 480 930 480 {}
N 820 580 930 580 {}
N 820 680 930 680 {}
N 820 780 930 780 {}
N 930 0 930 80 {}
N 930 80 930 180 {}
N 930 180 930 280 {}
N 930 280 930 380 {}
N 930 380 930 480 {}
N 930 480 930 580 {}
N 930 580 930 680 {}
N 930 680 930 780 {}
N 780 780 780 830 {}
N 1120 80 1230 80 {}
N 1120 180 1230 180 {}
N 1120 280 1230 280 {}
N 1120 380 1230 380 {}
N 1120 480 1230 480 {}
N 1120 580 1230 580 {}
N 1120 680 1230 680 {}
N 1120 780 1230 780 {}
N 1230 0 1230 80 {}
N 1230 80 1230 180 {}
N 1230 180 1230 280 {}
N 1230 280 1230 380 {}
N 1230 380 1230 480 {}
N 1230 480 1230 580 {}
N 1230 580 1230 680 {}
N 1230 680 1230 780 {}
N 1080 780 1080 830 {}
N 1120 810 1120 1050 {}
N 1280 0 1280 470 {}
N 1280 530 1280 1050 {}
N 1400 50 1400 80 {}
N 1400 0 1400 50 {}
N 1400 110 1400 1050 {}
N 1680 110 1680 135 {}
N 1680 135 1680 150 {}
N 1680 50 1680 80 {}
N 1680 0 1680 50 {}
N 1570 180 1680 180 {}
N 1570 0 1570 180 {}
N 1680 210 1680 1050 {}
N 1980 730 1980 755 {}
N 1980 755 1980 770 {}
N 1980 830 1980 855 {}
N 1980 855 1980 870 {}
N 1980 930 1980 955 {}
N 1980 955 1980 970 {}
N 1940 700 1940 800 {}
N 1940 800 1940 900 {}
N 1940 900 1940 1000 {}
N 1940 600 1940 700 {}
N 1980 640 1980 670 {}
N 1980 1030 1980 1300 {}
N 1980 700 2090 700 {}
N 1980 800 2090 800 {}
N 1980 900 2090 900 {}
N 1980 1000 2090 1000 {}
N 2090 700 2090 800 {}
N 2090 800 2090 900 {}
N 2090 900 2090 1000 {}
N 2090 1000 2090 1300 {}
N 2220 730 2220 755 {}
N 2220 755 2220 760 {}
N 2220 760 2220 770 {}
N 2180 700 2180 800 {}
N 1980 600 2180 600 {}
N 2180 600 2180 700 {}
N 2220 640 2220 670 {}
N 2220 670 2220 700 {}
N 2220 800 2220 830 {}
N 2220 830 2220 1300 {}
N 2220 760 2300 760 {}
N 2300 180 2300 580 {}
N 2300 580 2300 760 {}
N 1720 180 2300 180 {}
N 2260 800 2260 1070 {}
N 2260 800 2300 800 {}
N 2300 760 2300 800 {}
N 2260 1130 2260 1300 {}
N 2440 730 2440 755 {}
N 2440 755 2440 760 {}
N 2440 760 2440 770 {}
N 2400 700 2400 760 {}
N 2400 760 2400 800 {}
N 2300 760 2400 760 {}
N 2440 640 2440 670 {}
N 2440 670 2440 700 {}
N 2440 800 2440 830 {}
N 2440 830 2440 1300 {}
N 2620 730 2620 755 {}
N 2620 755 2620 770 {}
N 2580 700 2580 760 {}
N 2580 760 2580 800 {}
N 2620 830 2620 855 {}
N 2620 855 2620 870 {}
N 2620 930 2620 1300 {}
N 2440 760 2580 760 {}
N 2620 640 2620 670 {}
N 2540 640 2620 640 {}
N 2620 700 2730 700 {}
N 2620 800 2730 800 {}
N 2730 700 2730 800 {}
N 2730 800 2730 1300 {}
N 2880 730 2880 755 {}
N 2880 755 2880 770 {}
N 2880 640 2880 670 {}
N 2880 670 2880 700 {}
N 2880 830 2880 860 {}
N 2840 860 2880 860 {}
N 2840 800 2840 860 {}
N 2880 800 2990 800 {}
N 2300 180 2300 580 {}
N 2300 580 2800 580 {}
N 2800 580 2800 700 {}
N 2800 700 2840 700 {}
N 3120 430 3120 455 {}
N 3120 455 3120 470 {}
N 3080 400 3080 500 {}
N 3000 400 3080 400 {}
N 3120 340 3120 370 {}
N 3120 370 3120 400 {}
N 3120 400 3230 400 {}
N 3120 500 3230 500 {}
N 3230 400 3230 500 {}
N 3120 530 3120 600 {}
N 3120 600 3120 670 {}
N 3120 700 3120 730 {}
N 3120 730 3120 1300 {}
N 3320 730 3320 755 {}
N 3320 755 3320 770 {}
N 3280 700 3280 750 {}
N 3280 750 3280 800 {}
N 3120 600 3200 600 {}
N 3200 600 3320 600 {}
N 3320 600 3320 670 {}
N 3000 1000 3060 1000 {}
N 3060 1000 3260 1000 {}
N 3260 750 3260 1000 {}
N 3260 750 3280 750 {}
N 3320 700 3430 700 {}
N 3320 800 3430 800 {}
N 3430 700 3430 800 {}
N 3320 830 3320 855 {}
N 3320 855 3320 870 {}
N 3320 900 3320 930 {}
N 3320 930 3320 1300 {}
N 3020 600 3020 670 {}
N 3020 600 3120 600 {}
N 3020 730 3020 1300 {}
N 3060 700 3080 700 {}
N 3060 700 3060 1000 {}
N 3640 730 3640 755 {}
N 3640 755 3640 770 {}
N 3640 340 3640 370 {}
N 3640 370 3640 400 {}
N 3800 340 3800 370 {}
N 3800 370 3800 400 {}
N 3640 430 3640 480 {}
N 3640 480 3640 560 {}
N 3640 560 3640 670 {}
N 3640 480 3700 480 {}
N 3700 480 3800 480 {}
N 3800 430 3800 480 {}
N 3600 400 3600 500 {}
N 3600 500 3600 600 {}
N 3600 600 3600 700 {}
N 3320 600 3600 600 {}
N 3640 700 3750 700 {}
N 3640 800 3640 830 {}
N 3640 830 3640 1300 {}
N 3840 400 3860 400 {}
N 3860 300 3860 400 {}
N 2800 300 3860 300 {}
N 2800 300 2800 580 {}
N 3560 800 3600 800 {}
N 3560 800 3560 1060 {}
N 2800 1060 3560 1060 {}
N 2800 700 2800 1060 {}
N 3480 560 3640 560 {}
N 3480 560 3480 900 {}
N 3360 900 3480 900 {}
N 3980 500 3980 600 {}
N 3980 600 3980 700 {}
N 3800 480 3900 480 {}
N 3900 480 3900 600 {}
N 3900 600 3980 600 {}
N 4020 440 4020 470 {}
N 4020 470 4020 500 {}
N 4020 700 4020 730 {}
N 4020 730 4020 1300 {}
N 4020 530 4020 600 {}
N 4020 600 4020 670 {}
N 4020 600 4100 600 {}
