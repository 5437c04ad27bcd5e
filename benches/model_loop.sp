* BLOCKS
* The OTA's positive input is fed through vos, so one more operating point
* gives the offset's gain to VREF.
xcore vdd 0 vg va vb vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core
xota vdd 0 vb_ota va vg ib_ota ota_mir gvw_ota
vos vb_ota vb dc 0
xstartup vdd 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup

* STAND-IN LOADS
vicmp ib_cmp ib_cmp_load dc 0
xcmpd ib_cmp_load ib_cmp_load 0 0 sg13_lv_nmos w=2u l=4u ng=4 m=1 as=0.455p ad=0.455p ps=4.32u pd=4.32u
xtmrd ib_tmr vdd 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_vg vg 0 cparasitic C=25f
xw_va va 0 cparasitic C=10f
xw_vb vb 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f

vsup vdd 0 dc <<vtrip>> ac 1

* OPERATING-POINT HINTS
* As in the refloop bench, from a settled power-up at the typical corner.
.nodeset v(ib_cmp)=0.21 v(ib_ota)=0.26 v(ib_su)=0.59 v(ib_tmr)=0.00
+ v(ota_mir)={<<vtrip>>-0.43} v(ref_ok)={<<vtrip>>} v(va)=0.52 v(vb)=0.52 v(vg)={<<vtrip>>-0.42}
+ v(vref)=0.50 v(xota.lgate)={<<vtrip>>-0.46} v(xota.smir)={<<vtrip>>-0.44} v(xota.stail)=0.21
+ v(xota.tail)=0.23 v(xstartup.na)={<<vtrip>>-0.05} v(xstartup.nb)=0.01 v(xstartup.okb)={<<vtrip>>}
+ v(xstartup.pb)={<<vtrip>>} v(xstartup.refn)=0 v(xstartup.sun)=0
