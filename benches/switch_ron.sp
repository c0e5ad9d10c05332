* On-resistance of the switches over the swing
.include ../design/sc_biquad.sp

vdd vdd 0 {vdd}
vlow low 0 0

* Signal from 0.35 V below to 0.35 V above mid-supply, 10 mV across each switch
vsignal signal 0 {vdd/2}
vdrop_hold hold signal -0.01
vdrop_gate gate signal -0.01

* Track-and-hold gate, one side, tracking with the early phase low
xhold signal low hold low low vdd 0 track_hold

* Transmission gate of the SC biquad's signal and vcm paths
xgate signal gate vdd low vdd 0 sc_tg

* PMOS switch on vcmi and the virtual grounds, 0.68 vdd
vvcmi vcmi 0 {0.68*vdd}
vdrop_vcmi vcmi_out vcmi -0.01
xvcmi vcmi vcmi_out low vdd sc_swp

.control
set num_threads=1
dc vsignal 0.46 1.16 0.01
let hold_ohm = 0.01 / abs(i(vdrop_hold))
let gate_ohm = 0.01 / abs(i(vdrop_gate))
let vcmi_ohm = 0.01 / abs(i(vdrop_vcmi))
meas dc hold_ohm_max max hold_ohm from=0.46 to=1.16
meas dc gate_ohm_max max gate_ohm from=0.46 to=1.16
meas dc hold_ohm_mid find hold_ohm at=0.81
meas dc gate_ohm_mid find gate_ohm at=0.81
meas dc vcmi_ohm_mid find vcmi_ohm at=0.81
print hold_ohm_max gate_ohm_max hold_ohm_mid gate_ohm_mid vcmi_ohm_mid
.endc
