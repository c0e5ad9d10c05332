* Offset canceller corners, .ac of the continuous-time part
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Differential test source at mid-supply
vsignal signal 0 dc 0 ac 1
vmid mid 0 {vdd/2}
Esourcep sourcep mid signal 0 0.5
Esourcen sourcen mid signal 0 -0.5

* One front end a mode: normal and preamble, canceller on and off
.include front_end_case.inc

xnormal_on sourcep sourcen non_p non_n low high vdd vdd_bench 0 front_end_case
xnormal_off sourcep sourcen noff_p noff_n low low vdd vdd_bench 0 front_end_case
xpreamble_on sourcep sourcen pon_p pon_n high high vdd vdd_bench 0 front_end_case
xpreamble_off sourcep sourcen poff_p poff_n high low vdd vdd_bench 0 front_end_case

.control
set num_threads=1
ac dec 50 100 100meg
let normal = (v(non_p) - v(non_n)) / (v(noff_p) - v(noff_n))
let preamble = (v(pon_p) - v(pon_n)) / (v(poff_p) - v(poff_n))
let normal_mag = mag(normal)
let preamble_mag = mag(preamble)
wrdata doc_response.dat normal_mag preamble_mag
meas ac hp_normal_hz when normal_mag=0.70711 rise=1
meas ac hp_preamble_hz when preamble_mag=0.70711 rise=1
let hp_normal_khz = hp_normal_hz / 1e3
let hp_preamble_mhz = hp_preamble_hz / 1e6
let peaking_db = max(db(vecmax(normal_mag)), db(vecmax(preamble_mag)))
let gain_open_db = db(mag(v(noff_p) - v(noff_n)))
meas ac open_gain_1mhz find gain_open_db at=1e6

* Recover each loop gain from the two responses, L = off/on - 1
* A reversed loop has a stable-looking magnitude, so take its sign from the phase at 100 Hz:
* an integrator with positive gain starts at -90 deg, a reversed one is unwrapped from -270 deg
let loop_normal = 1 / normal - 1
let loop_preamble = 1 / preamble - 1
let loop_normal_mag = mag(loop_normal)
let loop_preamble_mag = mag(loop_preamble)
let phase_normal = 180 / pi * cph(loop_normal)
let phase_preamble = 180 / pi * cph(loop_preamble)
if phase_normal[0] gt 0
  let phase_normal = phase_normal - 360
end
if phase_preamble[0] gt 0
  let phase_preamble = phase_preamble - 360
end
meas ac crossing_normal_phase find phase_normal when loop_normal_mag=1 fall=1
meas ac crossing_preamble_phase find phase_preamble when loop_preamble_mag=1 fall=1
let doc_pm_deg = 180 + min(crossing_normal_phase, crossing_preamble_phase)
print hp_normal_khz hp_preamble_mhz peaking_db open_gain_1mhz doc_pm_deg
.endc
