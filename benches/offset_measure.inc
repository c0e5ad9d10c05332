* Offset measurement, shared by the offset benches

.control
set num_threads=1
save outp outn preamble xdut.p2
tran 1n 1.85u
meas tran switch_over when v(preamble)=0.8 fall=1
print switch_over
linearize outp outn preamble xdut.p2
* Average the held output; the preamble window is one 0.8 us period of the training tones
let hold = v(xdut.p2) gt 0.8
let late = (time ge 1.5u) and (time lt 1.8u)
let early = (time ge 0.5u) and (time lt 1.3u)
let offset_mv = 1000 * mean((v(outp) - v(outn)) * hold * late) / mean(hold * late)
let offset_preamble_mv = 1000 * mean((v(outp) - v(outn)) * hold * early) / mean(hold * early)
let switch_step_mv = offset_mv - offset_preamble_mv
let within_15mv = abs(offset_mv) le 15
print offset_preamble_mv offset_mv switch_step_mv within_15mv
rusage all
.endc
