* BLOCKS
* The OTA reads the taps VAS and VBS, and its positive input is fed through
* vos, so one more operating point gives the offset's gain to VREF.
xcore vdd 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota vdd 0 vbs_ota vas vg ib_ota ota_mir gvw_ota
vos vbs_ota vbs dc 0
xstartup vdd 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* STAND-IN LOADS
vicmp ib_cmp ib_cmp_load dc 0
xcmpd ib_cmp_load ib_cmp_load 0 0 sg13_lv_nmos w=2u l=4u ng=4 m=1 as=0.455p ad=0.455p ps=4.32u pd=4.32u
xtmrd ib_tmr vdd 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_vg vg 0 cparasitic C=25f
xw_va va 0 cparasitic C=10f
xw_vb vb 0 cparasitic C=10f
xw_vas vas 0 cparasitic C=10f
xw_vbs vbs 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f

vsup vdd 0 dc <<vtrip>> ac 1

* OPERATING-POINT HINTS
* From settled 150 us power-ups of the same blocks at 0.79 V at the typical,
* slow and fast corners, as a level at 27 C and a slope in temperature through
* the three. Those near VDD are written from the trip supply. Without the
* start-up block's pull-up stack (mon_1 to mon_15) the operating point ends in
* NaN in the npn13G2 units' thermal nodes.
.param hint_dt={<<temp>>-27}
.nodeset v(ib_cmp)={0.186-1.32m*hint_dt} v(ib_ota)={0.204-1.11m*hint_dt}
+ v(ib_su)={0.543-1.62m*hint_dt} v(ota_mir)={<<vtrip>>-(0.365-1.09m*hint_dt)} v(ref_ok)={<<vtrip>>}
+ v(va)={0.483-1.88m*hint_dt} v(vb)={0.484-1.88m*hint_dt} v(vas)={0.362-1.41m*hint_dt}
+ v(vbs)={0.363-1.41m*hint_dt} v(vg)={<<vtrip>>-(0.293-1.36m*hint_dt)} v(vref)=0.405
+ v(xcore.r3top)=0.607 v(xcore.vq8)={0.428-2.08m*hint_dt}
+ v(xota.lgate)={<<vtrip>>-(0.384-0.97m*hint_dt)} v(xota.smir)={<<vtrip>>-(0.365-1.08m*hint_dt)}
+ v(xota.stail)={0.119-0.37m*hint_dt} v(xota.tail)={0.133-0.50m*hint_dt}
+ v(xstartup.na)={<<vtrip>>-(0.035+0.17m*hint_dt)} v(xstartup.nb)=0.011 v(xstartup.okb)={<<vtrip>>}
+ v(xstartup.pb)={<<vtrip>>} v(xstartup.mon_1)={<<vtrip>>-0.012}
+ v(xstartup.mon_2)={<<vtrip>>-(0.025+0.10m*hint_dt)}
+ v(xstartup.mon_3)={<<vtrip>>-(0.039+0.15m*hint_dt)}
+ v(xstartup.mon_4)={<<vtrip>>-(0.052+0.21m*hint_dt)}
+ v(xstartup.mon_5)={<<vtrip>>-(0.067+0.26m*hint_dt)}
+ v(xstartup.mon_6)={<<vtrip>>-(0.082+0.32m*hint_dt)}
+ v(xstartup.mon_7)={<<vtrip>>-(0.098+0.38m*hint_dt)}
+ v(xstartup.mon_8)={<<vtrip>>-(0.115+0.45m*hint_dt)}
+ v(xstartup.mon_9)={<<vtrip>>-(0.133+0.52m*hint_dt)}
+ v(xstartup.mon_10)={<<vtrip>>-(0.152+0.59m*hint_dt)}
+ v(xstartup.mon_11)={<<vtrip>>-(0.174+0.67m*hint_dt)}
+ v(xstartup.mon_12)={<<vtrip>>-(0.198+0.76m*hint_dt)}
+ v(xstartup.mon_13)={<<vtrip>>-(0.225+0.86m*hint_dt)}
+ v(xstartup.mon_14)={<<vtrip>>-(0.259+0.98m*hint_dt)}
+ v(xstartup.mon_15)={<<vtrip>>-(0.305+1.15m*hint_dt)} v(ib_tmr)=0 v(xstartup.refn)=0
+ v(xstartup.sun)=0
+ v(xota.mn1_1)={0.183-0.28m*hint_dt} v(xota.mn1_2)={0.160-0.38m*hint_dt}
+ v(xota.mn1_3)={0.145-0.45m*hint_dt} v(xota.mn2_1)={0.185-0.27m*hint_dt}
+ v(xota.mn2_2)={0.160-0.38m*hint_dt} v(xota.mn2_3)={0.145-0.45m*hint_dt}
+ v(xota.ms1_1)={0.171-0.14m*hint_dt} v(xota.ms1_2)={0.146-0.24m*hint_dt}
+ v(xota.ms1_3)={0.131-0.31m*hint_dt} v(xota.ms2_1)={0.171-0.14m*hint_dt}
+ v(xota.ms2_2)={0.146-0.24m*hint_dt} v(xota.ms2_3)={0.131-0.31m*hint_dt}
+ v(xota.mp1_1)={<<vtrip>>-(0.027+0.11m*hint_dt)} v(xota.mp2_1)={<<vtrip>>-(0.027+0.11m*hint_dt)}
+ v(xota.mps1_1)={<<vtrip>>-(0.025+0.10m*hint_dt)} v(xota.mps2_1)={<<vtrip>>-(0.025+0.10m*hint_dt)}
