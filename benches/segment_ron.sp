* On-resistance of the input segment switches
.include ../design/input_segments.sp

vdd vdd 0 {vdd}
vlow low 0 0

* Virtual-ground level swept 70 mV about mid-supply, 0.12 V across each segment
* The virtual grounds move 62 mV at ss_cold when the input common mode moves
* by its allowed 0.1 V.
vmid mid 0 {vdd/2}
vsweep level mid 0
vdrop_vg feed_vg level 0.12
vdrop_short feed_short level 0.12

* Segment on the virtual ground, then the same segment on the short, with
* the open switch's far side at the same level so that it leaks nothing
xvg feed_vg level level vdd low 0 input_segment
xshort feed_short level level low vdd 0 input_segment

.control
set num_threads=1
dc vsweep -0.07 0.07 0.01
let vg_ohm = (v(xvg.end) - v(level)) / abs(i(vdrop_vg))
let short_ohm = (v(xshort.end) - v(level)) / abs(i(vdrop_short))
let vg_ohm_max = vecmax(vg_ohm)
let short_ohm_max = vecmax(short_ohm)
let segment_switch_ohm = max(vg_ohm_max, short_ohm_max)
let segment_ohm = 0.12 / abs(i(vdrop_vg)[7])
meas dc vg_ohm_mid find vg_ohm at=0
print vg_ohm_max short_ohm_max vg_ohm_mid segment_switch_ohm segment_ohm
.endc
.end
