* OTA and booster loop gains in both phases, on the loads the switches give

* Per-side capacitances seen by each OTA in each phase. OTA 1 integrates on
* p1 (C1 and C4 on its virtual ground) and holds on p2 (C5 on its output, its
* dummy on its virtual ground).
* OTA 2 integrates on p2 (C5, C6 and C2 on its virtual ground) and holds on
* p1 (C2 alone on its virtual ground; C4, C6, the track-and-hold and the ADC
* on its output).
.param cint = 1.5p
.param cvirtual1_p1 = 0.9p
.param cvirtual1_p2 = 0
.param cload1_p1 = 0
.param cload1_p2 = 0.5p
.param cvirtual2_p2 = 1.19p
.param cvirtual2_p1 = 0.21p
.param cload2_p2 = 0
.param cload2_p1 = 1.93p
.param vcmi_ratio = 0.68

* bias current of each OTA, as the bias block gives it
.param ibias1 = 10u
.param ibias2 = 10u

* output compensation of each OTA and OTA 1's dummy, 50 fF MIM units per side, as in the biquad
.param ncomp1 = 16
.param ncomp2 = 10
.param ndummy1 = 5

.include ../design/wire_loads_ota.sp

* Copy of the extracted OTA with its booster loops opened, from make extract.
* The boosters are read on it even in a run with --schematic.
.include ../build/extracted/ota_folded_cascode_probed.spice

* Feedback network, load and SC CMFB of one OTA. A bench-only source gives
* cmfbp a DC law of gain 20 (cmfbp - cmfbn = 20 (output common mode - vcm))
* through 1 Gohm, open at AC, in place of the refresh, which integrates the
* error to zero. 10 Gohm gives the virtual grounds their DC.
.subckt phase_load vgp vgn outp outn cmfbp cmfbn vdd vcm vcmi p1 p2 p1b p2b cvirtual=1p cload=0.5p
Cintp outp vgn {cint}
Cintn outn vgp {cint}
Cvirtualp vgp vcmi {cvirtual+1a}
Cvirtualn vgn vcmi {cvirtual+1a}
Rvirtualp vgp vcmi 1e10
Rvirtualn vgn vcmi 1e10
Cloadp outp 0 {cload+1a}
Cloadn outn 0 {cload+1a}
Xcmfb outp outn cmfbp cmfbn vcm p1 p2 p1b p2b vdd 0 sc_cmfb
Bhold hold 0 V = v(cmfbn) + 20 * ((v(outp) + v(outn))/2 - v(vcm))
Rhold hold cmfbp 1e9
Xwires vgp vgn outp outn cmfbp cmfbn 0 ota_wires
.ends phase_load

* OTA 1's dummy pair, on the virtual grounds while phb is low
.subckt dummy_pair vgp vgn phb vdd
XCDp dp 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ndummy1}
XCDn dn 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ndummy1}
XMsdp dp phb vgp vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=4.64 as=5.8 pd=41.28 ps=51.6
XMsdn dn phb vgn vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=4.64 as=5.8 pd=41.28 ps=51.6
.ends dummy_pair

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 {vcmi_ratio*vdd}

* phases frozen in p1 (a) and in p2 (b)
Va1 a1 0 {vdd}
Va2 a2 0 0
Va1b a1b 0 0
Va2b a2b 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb1b b1b 0 {vdd}
Vb2b b2b 0 0

* Differential loops, probed at the inputs: 1 OTA 1 on p1, 2 OTA 1 on p2,
* 3 OTA 2 on p2, 4 OTA 2 on p1
Xota1 inp1 inn1 outp1 outn1 cmfbp1 cmfbn1 ibias1 vdd 0 ota_folded_cascode
Ibias1 vdd ibias1 {ibias1}
Vprobep1 inp1 vgp1 dc 0 ac 0.5
Vproben1 inn1 vgn1 dc 0 ac 0.5 180
Iprobep1 0 vgp1 dc 0 ac 0
Iproben1 0 vgn1 dc 0 ac 0 180
Xload1 vgp1 vgn1 outp1 outn1 cmfbp1 cmfbn1 vdd vcm vcmi a1 a2 a1b a2b phase_load cvirtual={cvirtual1_p1} cload={cload1_p1}
Xcompp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xcompn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xdummy1 vgp1 vgn1 a2b vdd dummy_pair

Xota2 inp2 inn2 outp2 outn2 cmfbp2 cmfbn2 ibias2 vdd 0 ota_folded_cascode
Ibias2 vdd ibias2 {ibias1}
Vprobep2 inp2 vgp2 dc 0 ac 0.5
Vproben2 inn2 vgn2 dc 0 ac 0.5 180
Iprobep2 0 vgp2 dc 0 ac 0
Iproben2 0 vgn2 dc 0 ac 0 180
Xload2 vgp2 vgn2 outp2 outn2 cmfbp2 cmfbn2 vdd vcm vcmi b1 b2 b1b b2b phase_load cvirtual={cvirtual1_p2} cload={cload1_p2}
Xcompp2 outp2 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xcompn2 outn2 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xdummy2 vgp2 vgn2 b2b vdd dummy_pair

Xota3 inp3 inn3 outp3 outn3 cmfbp3 cmfbn3 ibias3 vdd 0 ota_folded_cascode
Ibias3 vdd ibias3 {ibias2}
Vprobep3 inp3 vgp3 dc 0 ac 0.5
Vproben3 inn3 vgn3 dc 0 ac 0.5 180
Iprobep3 0 vgp3 dc 0 ac 0
Iproben3 0 vgn3 dc 0 ac 0 180
Xload3 vgp3 vgn3 outp3 outn3 cmfbp3 cmfbn3 vdd vcm vcmi b1 b2 b1b b2b phase_load cvirtual={cvirtual2_p2} cload={cload2_p2}
Xcompp3 outp3 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}
Xcompn3 outn3 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}

Xota4 inp4 inn4 outp4 outn4 cmfbp4 cmfbn4 ibias4 vdd 0 ota_folded_cascode
Ibias4 vdd ibias4 {ibias2}
Vprobep4 inp4 vgp4 dc 0 ac 0.5
Vproben4 inn4 vgn4 dc 0 ac 0.5 180
Iprobep4 0 vgp4 dc 0 ac 0
Iproben4 0 vgn4 dc 0 ac 0 180
Xload4 vgp4 vgn4 outp4 outn4 cmfbp4 cmfbn4 vdd vcm vcmi a1 a2 a1b a2b phase_load cvirtual={cvirtual2_p1} cload={cload2_p1}
Xcompp4 outp4 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}
Xcompn4 outn4 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}

* Booster loops in the same four places, 5 to 8
Xota5 vgp5 vgn5 outp5 outn5 cmfbp5 cmfbn5 ibias5 gatenp5 boostnp5 gatepp5 boostpp5 vdd 0 ota_folded_cascode_probed
Ibias5 vdd ibias5 {ibias1}
Vprobenp5 gatenp5 boostnp5 dc 0 ac 1
Iprobenp5 0 boostnp5 dc 0 ac 0
Vprobepp5 gatepp5 boostpp5 dc 0 ac 1
Iprobepp5 0 boostpp5 dc 0 ac 0
Xload5 vgp5 vgn5 outp5 outn5 cmfbp5 cmfbn5 vdd vcm vcmi a1 a2 a1b a2b phase_load cvirtual={cvirtual1_p1} cload={cload1_p1}
Xcompp5 outp5 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xcompn5 outn5 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xdummy5 vgp5 vgn5 a2b vdd dummy_pair

Xota6 vgp6 vgn6 outp6 outn6 cmfbp6 cmfbn6 ibias6 gatenp6 boostnp6 gatepp6 boostpp6 vdd 0 ota_folded_cascode_probed
Ibias6 vdd ibias6 {ibias1}
Vprobenp6 gatenp6 boostnp6 dc 0 ac 1
Iprobenp6 0 boostnp6 dc 0 ac 0
Vprobepp6 gatepp6 boostpp6 dc 0 ac 1
Iprobepp6 0 boostpp6 dc 0 ac 0
Xload6 vgp6 vgn6 outp6 outn6 cmfbp6 cmfbn6 vdd vcm vcmi b1 b2 b1b b2b phase_load cvirtual={cvirtual1_p2} cload={cload1_p2}
Xcompp6 outp6 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xcompn6 outn6 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp1}
Xdummy6 vgp6 vgn6 b2b vdd dummy_pair

Xota7 vgp7 vgn7 outp7 outn7 cmfbp7 cmfbn7 ibias7 gatenp7 boostnp7 gatepp7 boostpp7 vdd 0 ota_folded_cascode_probed
Ibias7 vdd ibias7 {ibias2}
Vprobenp7 gatenp7 boostnp7 dc 0 ac 1
Iprobenp7 0 boostnp7 dc 0 ac 0
Vprobepp7 gatepp7 boostpp7 dc 0 ac 1
Iprobepp7 0 boostpp7 dc 0 ac 0
Xload7 vgp7 vgn7 outp7 outn7 cmfbp7 cmfbn7 vdd vcm vcmi b1 b2 b1b b2b phase_load cvirtual={cvirtual2_p2} cload={cload2_p2}
Xcompp7 outp7 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}
Xcompn7 outn7 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}

Xota8 vgp8 vgn8 outp8 outn8 cmfbp8 cmfbn8 ibias8 gatenp8 boostnp8 gatepp8 boostpp8 vdd 0 ota_folded_cascode_probed
Ibias8 vdd ibias8 {ibias2}
Vprobenp8 gatenp8 boostnp8 dc 0 ac 1
Iprobenp8 0 boostnp8 dc 0 ac 0
Vprobepp8 gatepp8 boostpp8 dc 0 ac 1
Iprobepp8 0 boostpp8 dc 0 ac 0
Xload8 vgp8 vgn8 outp8 outn8 cmfbp8 cmfbn8 vdd vcm vcmi a1 a2 a1b a2b phase_load cvirtual={cvirtual2_p1} cload={cload2_p1}
Xcompp8 outp8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}
Xcompn8 outn8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m={ncomp2}

.control
set num_threads=1
option klu

* solve the operating point and check every output common mode
op
let cm_error_mv = 0
let k = 1
while k <= 8
  let cm = 1000*abs((v(outp{$&k}) + v(outn{$&k}))/2 - v(vcm))
  if cm > cm_error_mv
    let cm_error_mv = cm
  end
  let k = k + 1
end
let ota_power_mw = -1000*v(vdd)*i(vdd)/8
echo "cm_error_mv = $&cm_error_mv"
set cm_error = $&cm_error_mv
echo "ota_power_mw = $&ota_power_mw"

* inject voltage
ac dec 40 1k 20g
let k = 1
while k <= 4
  let tv{$&k} = -(v(vgp{$&k}) - v(vgn{$&k}))/(v(inp{$&k}) - v(inn{$&k}))
  let k = k + 1
end
let k = 5
while k <= 8
  let tvn{$&k} = -v(boostnp{$&k})/v(gatenp{$&k})
  let tvp{$&k} = -v(boostpp{$&k})/v(gatepp{$&k})
  let k = k + 1
end

* inject current
let k = 1
while k <= 4
  alter @vprobep{$&k}[acmag] = 0
  alter @vproben{$&k}[acmag] = 0
  alter @iprobep{$&k}[acmag] = 0.5
  alter @iproben{$&k}[acmag] = 0.5
  let k = k + 1
end
let k = 5
while k <= 8
  alter @vprobenp{$&k}[acmag] = 0
  alter @iprobenp{$&k}[acmag] = 1
  alter @vprobepp{$&k}[acmag] = 0
  alter @iprobepp{$&k}[acmag] = 1
  let k = k + 1
end
ac dec 40 1k 20g

* Combine both injections (Tian), then read each loop's crossover and
* phase. The probe currents flow from the amplifier side into the
* injection node, hence the signs.
let k = 1
while k <= 4
  let iy = i(vprobep{$&k}) - i(vproben{$&k})
  let ti = (1 + iy)/(-iy)
  let t = (ac1.tv{$&k}*ti - 1)/(ac1.tv{$&k} + ti + 2)
  let db{$&k} = db(t)
  let ph{$&k} = 180/pi*cph(t)
  meas ac ugf{$&k} when db{$&k}=0
  meas ac phase{$&k} find ph{$&k} when db{$&k}=0
  let k = k + 1
end
let k = 5
while k <= 8
  let ti = (1 + i(vprobenp{$&k}))/(-i(vprobenp{$&k}))
  let t = (ac1.tvn{$&k}*ti - 1)/(ac1.tvn{$&k} + ti + 2)
  let dbn{$&k} = db(t)
  let phn{$&k} = 180/pi*cph(t)
  meas ac ugf_n{$&k} when dbn{$&k}=0
  meas ac phase_n{$&k} find phn{$&k} when dbn{$&k}=0
  let ti = (1 + i(vprobepp{$&k}))/(-i(vprobepp{$&k}))
  let t = (ac1.tvp{$&k}*ti - 1)/(ac1.tvp{$&k} + ti + 2)
  let dbp{$&k} = db(t)
  let php{$&k} = 180/pi*cph(t)
  meas ac ugf_p{$&k} when dbp{$&k}=0
  meas ac phase_p{$&k} find php{$&k} when dbp{$&k}=0
  let k = k + 1
end
meas ac loop1_db find db1 at=1e3
meas ac loop3_db find db3 at=1e3

* report the worst margins of each phase once the common mode is known good
if $cm_error < 50
  compose pms values 180+phase1 180+phase3
  compose hold_pms values 180+phase2 180+phase4
  compose bpms values 180+phase_n5 180+phase_p5 180+phase_n7 180+phase_p7
  compose hold_bpms values 180+phase_n6 180+phase_p6 180+phase_n8 180+phase_p8
  let pm_deg = vecmin(pms)
  let pm_hold_deg = vecmin(hold_pms)
  let booster_pm_deg = vecmin(bpms)
  let booster_pm_hold_deg = vecmin(hold_bpms)
  compose ratios values min(ugf_n5, ugf_p5)/ugf1 min(ugf_n6, ugf_p6)/ugf2 min(ugf_n7, ugf_p7)/ugf3 min(ugf_n8, ugf_p8)/ugf4
  let booster_crossover_ratio = vecmin(ratios)
  echo "pm_deg = $&pm_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "booster_pm_deg = $&booster_pm_deg"
  echo "booster_pm_hold_deg = $&booster_pm_hold_deg"
  echo "booster_crossover_ratio = $&booster_crossover_ratio"
else
  echo "ota_loop: output common mode $cm_error mV off vcm, margins not read"
end
.endc
.end
