* Tow-Thomas op-amp loop gains
.include ../design/towthomas_biquad.sp
.include ../design/wire_loads_towthomas.sp

* Front end rebuilt from the Tow-Thomas values with the op-amp pins brought out,
* so that each copy can break one loop on the bench side
.subckt frontend vcm vcma vcmb ainp ainn dinp dinn binp binn bp bn ap an outp outn gain1 gain0 vdd vss

* source and pole
vsp sp vcm 0
vsn sn vcm 0
rsp sp ip 100
rsn sn in 100
xpole ip in pp pn vdd vss passive_pole

* lossy integrator
xrin pp pn dinn dinp gain1 gain0 vdd vss input_segments
xa ainp ainn ap an vcma ibias_a vdd vss opamp_two_stage
xr21 ap dinn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r2_len}
xr22 an dinp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r2_len}
xc11 ap dinn sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}
xc12 an dinp sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}
xr31 outn dinn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r3_len}
xr32 outp dinp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r3_len}

* integrator
xr41 ap bn vss sky130_fd_pr__res_high_po W=1.41 L={tt_r4_len}
xr42 an bp vss sky130_fd_pr__res_high_po W=1.41 L={tt_r4_len}
xb binp binn outp outn vcmb ibias_b vdd vss opamp_two_stage
xc21 outp bn sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}
xc22 outn bp sky130_fd_pr__cap_mim_m3_1 W={tt_c_side} L={tt_c_side}
xwires ap an bp bn outp outn dinp dinn vss towthomas_biquad_wires

* bias currents into the op-amps
ibiasa vdd ibias_a 10u
ibiasb vdd ibias_b 10u

* next-stage loads: sampling capacitors, canceller sense resistors and drains
csp outp vcm 0.5p
csn outn vcm 0.5p
rdp outp vcm 100k
rdn outn vcm 100k
cdp dinp vss 50f
cdn dinn vss 50f
.ends frontend

* supplies and gain code levels
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vlow low 0 0
vhigh high 0 {vdd}

* Op-amp A's differential loop at codes 0 to 3 (12, 6, 0 and -6 dB), broken
* at its inputs
xfa0 vcm vcm vcm ak0p ak0n dk0p dk0n bk0p bk0n bk0p bk0n ak0op ak0on ok0p ok0n low low vdd 0 frontend
xfa1 vcm vcm vcm ak1p ak1n dk1p dk1n bk1p bk1n bk1p bk1n ak1op ak1on ok1p ok1n low high vdd 0 frontend
xfa2 vcm vcm vcm ak2p ak2n dk2p dk2n bk2p bk2n bk2p bk2n ak2op ak2on ok2p ok2n high low vdd 0 frontend
xfa3 vcm vcm vcm ak3p ak3n dk3p dk3n bk3p bk3n bk3p bk3n ak3op ak3on ok3p ok3n high high vdd 0 frontend
lak0p dk0p ak0p 1meg
lak0n dk0n ak0n 1meg
lak1p dk1p ak1p 1meg
lak1n dk1n ak1n 1meg
lak2p dk2p ak2p 1meg
lak2n dk2n ak2n 1meg
lak3p dk3p ak3p 1meg
lak3n dk3n ak3n 1meg
cak0p tak0p ak0p 1
cak0n tak0n ak0n 1
cak1p tak1p ak1p 1
cak1n tak1n ak1n 1
cak2p tak2p ak2p 1
cak2n tak2n ak2n 1
cak3p tak3p ak3p 1
cak3n tak3n ak3n 1
vtak0p tak0p 0 dc 0 ac 0.5
vtak0n tak0n 0 dc 0 ac -0.5
vtak1p tak1p 0 dc 0 ac 0.5
vtak1n tak1n 0 dc 0 ac -0.5
vtak2p tak2p 0 dc 0 ac 0.5
vtak2n tak2n 0 dc 0 ac -0.5
vtak3p tak3p 0 dc 0 ac 0.5
vtak3n tak3n 0 dc 0 ac -0.5

* op-amp B differential loop at each code, broken at its inputs
xfb0 vcm vcm vcm dm0p dm0n dm0p dm0n bm0p bm0n cm0p cm0n am0op am0on om0p om0n low low vdd 0 frontend
xfb1 vcm vcm vcm dm1p dm1n dm1p dm1n bm1p bm1n cm1p cm1n am1op am1on om1p om1n low high vdd 0 frontend
xfb2 vcm vcm vcm dm2p dm2n dm2p dm2n bm2p bm2n cm2p cm2n am2op am2on om2p om2n high low vdd 0 frontend
xfb3 vcm vcm vcm dm3p dm3n dm3p dm3n bm3p bm3n cm3p cm3n am3op am3on om3p om3n high high vdd 0 frontend
lbm0p cm0p bm0p 1meg
lbm0n cm0n bm0n 1meg
lbm1p cm1p bm1p 1meg
lbm1n cm1n bm1n 1meg
lbm2p cm2p bm2p 1meg
lbm2n cm2n bm2n 1meg
lbm3p cm3p bm3p 1meg
lbm3n cm3n bm3n 1meg
cbm0p tbm0p bm0p 1
cbm0n tbm0n bm0n 1
cbm1p tbm1p bm1p 1
cbm1n tbm1n bm1n 1
cbm2p tbm2p bm2p 1
cbm2n tbm2n bm2n 1
cbm3p tbm3p bm3p 1
cbm3n tbm3n bm3n 1
vtbm0p tbm0p 0 dc 0 ac 0.5
vtbm0n tbm0n 0 dc 0 ac -0.5
vtbm1p tbm1p 0 dc 0 ac 0.5
vtbm1n tbm1n 0 dc 0 ac -0.5
vtbm2p tbm2p 0 dc 0 ac 0.5
vtbm2n tbm2n 0 dc 0 ac -0.5
vtbm3p tbm3p 0 dc 0 ac 0.5
vtbm3n tbm3n 0 dc 0 ac -0.5

* common-mode loops at code 0, driven through each op-amp's own vcm pin
xca vcm vcm3 vcm d3p d3n d3p d3n b3p b3n b3p b3n a3op a3on o3p o3n low low vdd 0 frontend
vcm3 vcm3 0 dc {vdd/2} ac 1
xcb vcm vcm vcm4 d4p d4n d4p d4n b4p b4n b4p b4n a4op a4on o4p o4n low low vdd 0 frontend
vcm4 vcm4 0 dc {vdd/2} ac 1

.control
set num_threads=1
op

* check every output common mode before reading margins
let vref = v(vcm)
let cm_list = vector(20)
let cm_list[0] = abs((v(ak0op)+v(ak0on))/2-vref)
let cm_list[1] = abs((v(ok0p)+v(ok0n))/2-vref)
let cm_list[2] = abs((v(am0op)+v(am0on))/2-vref)
let cm_list[3] = abs((v(om0p)+v(om0n))/2-vref)
let cm_list[4] = abs((v(a3op)+v(a3on))/2-vref)
let cm_list[5] = abs((v(o3p)+v(o3n))/2-vref)
let cm_list[6] = abs((v(a4op)+v(a4on))/2-vref)
let cm_list[7] = abs((v(o4p)+v(o4n))/2-vref)
let cm_list[8] = abs((v(ak1op)+v(ak1on))/2-vref)
let cm_list[9] = abs((v(ok1p)+v(ok1n))/2-vref)
let cm_list[10] = abs((v(ak2op)+v(ak2on))/2-vref)
let cm_list[11] = abs((v(ok2p)+v(ok2n))/2-vref)
let cm_list[12] = abs((v(ak3op)+v(ak3on))/2-vref)
let cm_list[13] = abs((v(ok3p)+v(ok3n))/2-vref)
let cm_list[14] = abs((v(am1op)+v(am1on))/2-vref)
let cm_list[15] = abs((v(om1p)+v(om1n))/2-vref)
let cm_list[16] = abs((v(am2op)+v(am2on))/2-vref)
let cm_list[17] = abs((v(om2p)+v(om2n))/2-vref)
let cm_list[18] = abs((v(am3op)+v(am3on))/2-vref)
let cm_list[19] = abs((v(om3p)+v(om3n))/2-vref)
let cm_error_mv = 1000*vecmax(cm_list)
print cm_error_mv
set cm_error = $&cm_error_mv

* supply power of one op-amp, bias current included
let opamp_power_mw = -1000*v(vdd)*i(vdd)/20
print opamp_power_mw

ac dec 50 10 3g

* loop gains and the op-amps' own gains in place
let ta = -(v(dk0p)-v(dk0n))/(v(ak0p)-v(ak0n))
let ta1 = -(v(dk1p)-v(dk1n))/(v(ak1p)-v(ak1n))
let ta2 = -(v(dk2p)-v(dk2n))/(v(ak2p)-v(ak2n))
let ta3 = -(v(dk3p)-v(dk3n))/(v(ak3p)-v(ak3n))
let tb = -(v(cm0p)-v(cm0n))/(v(bm0p)-v(bm0n))
let tb1 = -(v(cm1p)-v(cm1n))/(v(bm1p)-v(bm1n))
let tb2 = -(v(cm2p)-v(cm2n))/(v(bm2p)-v(bm2n))
let tb3 = -(v(cm3p)-v(cm3n))/(v(bm3p)-v(bm3n))
let aa = (v(ak0op)-v(ak0on))/(v(ak0p)-v(ak0n))
let ab = (v(om0p)-v(om0n))/(v(bm0p)-v(bm0n))
let ta_db = db(ta)
let tb_db = db(tb)
let aa_db = db(aa)
let ab_db = db(ab)
let ta_ph = 180/pi*cph(ta)
let ta1_db = db(ta1)
let ta2_db = db(ta2)
let ta3_db = db(ta3)
let ta1_ph = 180/pi*cph(ta1)
let ta2_ph = 180/pi*cph(ta2)
let ta3_ph = 180/pi*cph(ta3)
let tb_ph = 180/pi*cph(tb)
let tb1_db = db(tb1)
let tb2_db = db(tb2)
let tb3_db = db(tb3)
let tb1_ph = 180/pi*cph(tb1)
let tb2_ph = 180/pi*cph(tb2)
let tb3_ph = 180/pi*cph(tb3)

* The sense node follows vcm through T/(1+T) when vcm drives the CMFB pair's
* reference gate, so the common-mode loop gain is T = H/(1-H).
let hca = v(xca.xa.sense)/v(vcm3)
let hcb = v(xcb.xb.sense)/v(vcm4)
let tca = hca/(1-hca)
let tcb = hcb/(1-hcb)
let tca_db = db(tca)
let tcb_db = db(tcb)
let tca_ph = 180/pi*cph(tca)
let tcb_ph = 180/pi*cph(tcb)

* crossovers and phases
meas ac fa when ta_db=0 cross=last
meas ac fa1 when ta1_db=0 cross=last
meas ac fa2 when ta2_db=0 cross=last
meas ac fa3 when ta3_db=0 cross=last
meas ac fb when tb_db=0 cross=last
meas ac fb1 when tb1_db=0 cross=last
meas ac fb2 when tb2_db=0 cross=last
meas ac fb3 when tb3_db=0 cross=last
meas ac fca when tca_db=0 cross=last
meas ac fcb when tcb_db=0 cross=last
meas ac fua when aa_db=0 cross=last
meas ac fub when ab_db=0 cross=last
meas ac pha find ta_ph at=fa
meas ac pha1 find ta1_ph at=fa1
meas ac pha2 find ta2_ph at=fa2
meas ac pha3 find ta3_ph at=fa3
meas ac phb find tb_ph at=fb
meas ac phb1 find tb1_ph at=fb1
meas ac phb2 find tb2_ph at=fb2
meas ac phb3 find tb3_ph at=fb3
meas ac phca find tca_ph at=fca
meas ac phcb find tcb_ph at=fcb
meas ac ga30 find aa_db at=30e6
meas ac gb30 find ab_db at=30e6

* report
let pm_a_code0 = 180+pha
let pm_a_code1 = 180+pha1
let pm_a_code2 = 180+pha2
let pm_a_code3 = 180+pha3
let pm_a_deg = min(min(pm_a_code0, pm_a_code1), min(pm_a_code2, pm_a_code3))
let pm_b_code0 = 180+phb
let pm_b_code1 = 180+phb1
let pm_b_code2 = 180+phb2
let pm_b_code3 = 180+phb3
let pm_b_deg = min(min(pm_b_code0, pm_b_code1), min(pm_b_code2, pm_b_code3))
let cm_pm_a_deg = 180+phca
let cm_pm_b_deg = 180+phcb
let pm_deg = min(pm_a_deg, pm_b_deg)
let cm_pm_deg = min(cm_pm_a_deg, cm_pm_b_deg)
let ugf_mhz_a = fua/1e6
let ugf_mhz_b = fub/1e6
let loop_ugf_mhz_a = fa/1e6
let loop_ugf_mhz_a_code3 = fa3/1e6
let loop_ugf_mhz_b = fb/1e6
let gbw_mhz_a = 30*10^(ga30/20)
let gbw_mhz_b = 30*10^(gb30/20)

* Margins read off a wrong operating point mean nothing, so they are zeroed
* when any output common mode is more than 50 mV from vcm.
if $cm_error > 50
  echo "operating point fails: output common mode off by more than 50 mV"
  let pm_deg = 0
  let cm_pm_deg = 0
end
print pm_a_code0 pm_a_code1 pm_a_code2 pm_a_code3
print pm_b_code0 pm_b_code1 pm_b_code2 pm_b_code3
print pm_a_deg pm_b_deg pm_deg
print cm_pm_a_deg cm_pm_b_deg cm_pm_deg
print ugf_mhz_a ugf_mhz_b loop_ugf_mhz_a loop_ugf_mhz_a_code3 loop_ugf_mhz_b gbw_mhz_a gbw_mhz_b
.endc
.end
