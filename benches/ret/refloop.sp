refloop: reference loop gain by Tian's method, broken at VG, 0.9 V variant
* BLOCKS
xcore VDD 0 vg va vb vas vbs vref ib_ota ib_cmp ib_tmr ib_su gvw_ref_core_ret
xota VDD 0 vbs vas vgx ib_ota ota_mir gvw_ota
xstartup VDD 0 vg ib_su ota_mir ib_ota ref_ok gvw_startup_ret

* STAND-IN LOADS
xcmpd ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtmrd ib_tmr VDD 0 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_vg vg 0 cparasitic C=25f
xw_va va 0 cparasitic C=10f
xw_vb vb 0 cparasitic C=10f
xw_vas vas 0 cparasitic C=10f
xw_vbs vbs 0 cparasitic C=10f
xw_vref vref 0 cparasitic C=20f
xw_ib_ota ib_ota 0 cparasitic C=8f
xw_ib_cmp ib_cmp 0 cparasitic C=15f
xw_ib_su ib_su 0 cparasitic C=8f
xw_ota_mir ota_mir 0 cparasitic C=8f
xw_ref_ok ref_ok 0 cparasitic C=8f

* SUPPLY
vsup VDD 0 {vdd}

* LOOP BREAK, OTA OUTPUT (vgx) TO GATE LINE (vg)
vinj vg vgx dc 0 ac 1
iinj 0 vgx dc 0 ac 0

* KNOWN LOOP, TWO POLES AT 1 kHz AND 2 MHz, DC GAIN 1000
gk1 0 km ky 0 1m
rk1 km 0 100k
ck1 km 0 1.5915n
gk2 kx 0 km 0 1m
rk2 kx 0 10k
ck2 kx 0 6.9577p
ck3 ky 0 1p
vkinj ky kx dc 0 ac 1
ikinj 0 kx dc 0 ac 0

* OPERATING-POINT HINTS
* Node voltages read off the settled end of a 150 us power-up transient of the
* same blocks, between the typical and slow corners' values, those near VDD
* written from {vdd}. galvoltwatch's hints left the slow corner's operating
* point off regulation (VA less VB 56 mV).
.nodeset v(ib_cmp)=0.22 v(ib_ota)=0.24 v(ib_su)=0.60 v(ib_tmr)=0.00
+ v(ota_mir)={vdd-0.40} v(ref_ok)={vdd} v(va)=0.60 v(vb)=0.60 v(vas)=0.45 v(vbs)=0.45
+ v(vg)={vdd-0.37} v(vgx)={vdd-0.37} v(vref)=0.40 v(xcore.r3top)=0.60
+ v(xota.lgate)={vdd-0.41} v(xota.ms1_1)=0.18 v(xota.ms1_2)=0.155 v(xota.ms1_3)=0.14
+ v(xota.ms2_1)=0.18 v(xota.ms2_2)=0.155 v(xota.ms2_3)=0.14 v(xota.smir)={vdd-0.40}
+ v(xota.stail)=0.13 v(xota.tail)=0.15
+ v(xstartup.mds)={vdd-0.25} v(xstartup.mnax_1)=0.21 v(xstartup.mon_1)={vdd-0.01}
+ v(xstartup.mon_10)={vdd-0.17} v(xstartup.mon_11)={vdd-0.19}
+ v(xstartup.mon_12)={vdd-0.21} v(xstartup.mon_13)={vdd-0.24}
+ v(xstartup.mon_14)={vdd-0.28} v(xstartup.mon_15)={vdd-0.33}
+ v(xstartup.mon_2)={vdd-0.03} v(xstartup.mon_3)={vdd-0.04} v(xstartup.mon_4)={vdd-0.06}
+ v(xstartup.mon_5)={vdd-0.07} v(xstartup.mon_6)={vdd-0.09} v(xstartup.mon_7)={vdd-0.11}
+ v(xstartup.mon_8)={vdd-0.12} v(xstartup.mon_9)={vdd-0.14} v(xstartup.mpa_1)={vdd-0.01}
+ v(xstartup.mpdr_1)=0.02 v(xstartup.mpdr_2)=0.01 v(xstartup.mpdr_3)=0.00
+ v(xstartup.msu_1)=0.00 v(xstartup.na)={vdd-0.03} v(xstartup.nax)=0.19
+ v(xstartup.nb)=0.01 v(xstartup.ng_1)=0.00 v(xstartup.okb)={vdd}
+ v(xstartup.pb)={vdd} v(xstartup.refn)=0.00 v(xstartup.sud)=0.00
+ v(xstartup.sun)=0.00
.save v(vg) v(va) v(vb) v(vref) v(ky) i(vinj) i(vkinj)

* The operating point keeps the default reltol: at 1e-5 the slow corner's
* converged off regulation (VREF 0.564 V, VA less VB -8.2 mV).
.option reltol=1e-4

.control
op
let vref_op = v(vref)
* VA less VB with the loop closed: the OTA's systematic offset plus the error
* of its finite gain, the deterministic part of the offset budget.
let ota_vos = 1000*(v(va)-v(vb))
let regulated = abs(ota_vos) lt 2
ac dec 40 1 100Meg
let vy1 = v(vg)
let ky1 = v(ky)
alter vinj ac = 0
alter iinj ac = 1
alter vkinj ac = 0
alter ikinj ac = 1
ac dec 40 1 100Meg

* T = 1 - 1/(vy1 + iy2) with iy2 the current into the load side; the loop gain is -T
let lg = 1/(ac1.vy1 - i(vinj)) - 1
let klg = 1/(ac1.ky1 - i(vkinj)) - 1
let mag = abs(lg)
let ph = 180/pi*cph(lg)
let kmag = abs(klg)
let kph = 180/pi*cph(klg)
meas ac ugf when mag=1 fall=1
meas ac phu find ph when mag=1 fall=1
meas ac kugf when kmag=1 fall=1
meas ac kphu find kph when kmag=1 fall=1

let w = 2*pi*kugf
let kexp = 180 - 180/pi*(atan(w*1.5915e-4) + atan(w*7.9577e-8))
let pm = 180 + phu
let kpm = 180 + kphu
let gdc = db(mag[0])
let sgn = real(lg[0])/abs(real(lg[0]))
echo "pm_check_deg = $&kpm"
echo "pm_check_expected_deg = $&kexp"
* An operating point off regulation gives a loop gain of some other circuit,
* so the margin is printed only where VA and VB agree within 2 mV.
if op1.regulated
  echo "pm_deg = $&pm"
else
  echo "refloop: operating point off regulation, VA less VB $&op1.ota_vos mV"
end
let ugf_khz = ugf/1e3
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&gdc"
echo "loop_negative = $&sgn"
echo "vref_v = $&op1.vref_op"
echo "ota_offset_mv = $&op1.ota_vos"
.endc
.end
