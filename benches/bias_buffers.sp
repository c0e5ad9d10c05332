* Phase margin of the canceller's bias buffers, .ac in normal mode
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vmid mid 0 {vdd/2}

* One front end for each buffer, in normal mode with the canceller on
.include front_end_case.inc
xsource mid mid source_p source_n low high vdd vdd_bench 0 front_end_case
xsink mid mid sink_p sink_n low high vdd vdd_bench 0 front_end_case

* Drive each reference diode with a small current; each buffer follows its reference
iprobe_source 0 xsource.xfront.xdoc.pref dc 0 ac 1n
iprobe_sink 0 xsink.xfront.xdoc.nref dc 0 ac 1n

.control
set num_threads=1
ac dec 50 1k 200meg

* Recover each follower's loop gain from its closed-loop response, T = H / (1 - H)
let h_source = v(xsource.xfront.xdoc.pload) / v(xsource.xfront.xdoc.pref)
let h_sink = v(xsink.xfront.xdoc.nsink) / v(xsink.xfront.xdoc.nref)
let t_source = h_source / (1 - h_source)
let t_sink = h_sink / (1 - h_sink)
let t_source_db = db(t_source)
let t_sink_db = db(t_sink)
let phase_source = 180 / pi * cph(t_source)
let phase_sink = 180 / pi * cph(t_sink)

* Check the sign: a follower's loop gain is large and real at 1 kHz
let source_low = phase_source[0]
let sink_low = phase_sink[0]
if abs(source_low) gt 10 or abs(sink_low) gt 10
  echo "bias_buffers: a loop gain is not positive at 1 kHz ($&source_low, $&sink_low deg)"
  quit 1
end

meas ac source_crossover when t_source_db=0 fall=1
meas ac sink_crossover when t_sink_db=0 fall=1
meas ac source_phase find phase_source at=source_crossover
meas ac sink_phase find phase_sink at=sink_crossover
let source_crossover_mhz = source_crossover / 1e6
let sink_crossover_mhz = sink_crossover / 1e6
let source_pm_deg = 180 + source_phase
let sink_pm_deg = 180 + sink_phase
if source_pm_deg lt sink_pm_deg
  let buffer_pm_deg = source_pm_deg
else
  let buffer_pm_deg = sink_pm_deg
end
print source_crossover_mhz sink_crossover_mhz source_pm_deg sink_pm_deg buffer_pm_deg
.endc
