* Tow-Thomas op-amp loop gains
.include ../design/towthomas_biquad.sp
.include ../design/wire_loads_towthomas.sp

* Front end rebuilt from the Tow-Thomas values with the op-amp pins brought out,
* so that each copy can break one loop on the bench side
.subckt frontend vcm vcma vcmb ainp ainn dinp dinn binp binn bp bn ap an outp outn vdd vss

* source and pole
vsp sp vcm 0
vsn sn vcm 0
rsp sp ip 100
rsn sn in 100
xpole ip in pp pn vdd vss passive_pole

* lossy integrator
xrin pp pn dinn dinp vss vss vdd vss input_segments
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

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* op-amp A differential loop, broken at its inputs
xfa vcm vcm vcm a1p a1n d1p d1n b1p b1n b1p b1n a1op a1on o1p o1n vdd 0 frontend
la1p d1p a1p 1meg
la1n d1n a1n 1meg
ca1p ta1p a1p 1
ca1n ta1n a1n 1
vta1p ta1p 0 dc 0 ac 0.5
vta1n ta1n 0 dc 0 ac -0.5

* op-amp B differential loop, broken at its inputs
xfb vcm vcm vcm d2p d2n d2p d2n b2p b2n c2p c2n a2op a2on o2p o2n vdd 0 frontend
lb2p c2p b2p 1meg
lb2n c2n b2n 1meg
cb2p tb2p b2p 1
cb2n tb2n b2n 1
vtb2p tb2p 0 dc 0 ac 0.5
vtb2n tb2n 0 dc 0 ac -0.5

* common-mode loops, driven through each op-amp's own vcm pin
xca vcm vcm3 vcm d3p d3n d3p d3n b3p b3n b3p b3n a3op a3on o3p o3n vdd 0 frontend
vcm3 vcm3 0 dc {vdd/2} ac 1
xcb vcm vcm vcm4 d4p d4n d4p d4n b4p b4n b4p b4n a4op a4on o4p o4n vdd 0 frontend
vcm4 vcm4 0 dc {vdd/2} ac 1

.control
set num_threads=1
op

* check every output common mode before reading margins
let vref = v(vcm)
let cm_list = vector(8)
let cm_list[0] = abs((v(a1op)+v(a1on))/2-vref)
let cm_list[1] = abs((v(o1p)+v(o1n))/2-vref)
let cm_list[2] = abs((v(a2op)+v(a2on))/2-vref)
let cm_list[3] = abs((v(o2p)+v(o2n))/2-vref)
let cm_list[4] = abs((v(a3op)+v(a3on))/2-vref)
let cm_list[5] = abs((v(o3p)+v(o3n))/2-vref)
let cm_list[6] = abs((v(a4op)+v(a4on))/2-vref)
let cm_list[7] = abs((v(o4p)+v(o4n))/2-vref)
let cm_error_mv = 1000*vecmax(cm_list)
print cm_error_mv
set cm_error = $&cm_error_mv

* supply power of one op-amp, bias current included
let opamp_power_mw = -1000*v(vdd)*i(vdd)/8
print opamp_power_mw

ac dec 50 10 3g

* loop gains and the op-amps' own gains in place
let ta = -(v(d1p)-v(d1n))/(v(a1p)-v(a1n))
let tb = -(v(c2p)-v(c2n))/(v(b2p)-v(b2n))
let aa = (v(a1op)-v(a1on))/(v(a1p)-v(a1n))
let ab = (v(o2p)-v(o2n))/(v(b2p)-v(b2n))
let ta_db = db(ta)
let tb_db = db(tb)
let aa_db = db(aa)
let ab_db = db(ab)
let ta_ph = 180/pi*cph(ta)
let tb_ph = 180/pi*cph(tb)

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
meas ac fb when tb_db=0 cross=last
meas ac fca when tca_db=0 cross=last
meas ac fcb when tcb_db=0 cross=last
meas ac fua when aa_db=0 cross=last
meas ac fub when ab_db=0 cross=last
meas ac pha find ta_ph at=fa
meas ac phb find tb_ph at=fb
meas ac phca find tca_ph at=fca
meas ac phcb find tcb_ph at=fcb
meas ac ga30 find aa_db at=30e6
meas ac gb30 find ab_db at=30e6

* report
let pm_a_deg = 180+pha
let pm_b_deg = 180+phb
let cm_pm_a_deg = 180+phca
let cm_pm_b_deg = 180+phcb
let pm_deg = min(pm_a_deg, pm_b_deg)
let cm_pm_deg = min(cm_pm_a_deg, cm_pm_b_deg)
let ugf_mhz_a = fua/1e6
let ugf_mhz_b = fub/1e6
let loop_ugf_mhz_a = fa/1e6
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
print pm_a_deg pm_b_deg pm_deg
print cm_pm_a_deg cm_pm_b_deg cm_pm_deg
print ugf_mhz_a ugf_mhz_b loop_ugf_mhz_a loop_ugf_mhz_b gbw_mhz_a gbw_mhz_b
.endc
.end
