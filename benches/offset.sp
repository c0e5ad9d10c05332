* Output offset after preamble acquisition and switch-over to normal mode
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Input at mid-supply through the source resistance, with an optional offset and
* training tones (1.25, 2.5 and 3.75 MHz) that stop when preamble falls
.param input_offset=0
.param training=0
Bsourcep sourcep 0 V={vdd/2+input_offset/2} + (v(preamble) > {vdd/2} ? {training/2} : 0)
+ * (sin(7.85398163e6*time) + sin(1.57079633e7*time + 1.1) + sin(2.35619449e7*time + 2.3))
Bsourcen sourcen 0 V={vdd/2-input_offset/2} - (v(preamble) > {vdd/2} ? {training/2} : 0)
+ * (sin(7.85398163e6*time) + sin(1.57079633e7*time + 1.1) + sin(2.35619449e7*time + 2.3))
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

* Clock and reset
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vdoc_en doc_en 0 {vdd}

* Preamble for 96 cycles (1.2 us) after reset. With sequencer=1 the mode
* sequencer's RTL runs in Icarus; otherwise a PWL source gives its waveform,
* falling on the 97th rising clock edge after reset. The RTL releases its
* reset through two flops, so its preamble falls two cycles later.
* The sequencer's clock is held low when it is not used, so it adds no events.
.param sequencer=0
.param preamble_fall={100.2n + 96*12.5n + 0.3n}

* Loosen the relative tolerance from ngspice's 1e-3 to cut the 30 yield
* samples' CPU time; recorded run offset_reltol compares the two. Runs with
* the sequencer keep 1e-3, because a step rejected after a d_cosim event
* turns time back, which the Icarus shim refuses.
.param offset_reltol=2e-3
.options reltol={sequencer * 1e-3 + (1 - sequencer) * offset_reltol}
Bsequencer_clock sequencer_clock 0 V = {sequencer} * v(clk)
vhigh high 0 {vdd}
vlow low 0 0
abridge [sequencer_clock rst low low low low low low high high low low low low low] [dclk drst dstrobe h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainvert drst drst_n invert
.model invert d_inverter rise_delay=10p fall_delay=10p
asequencer [dclk drst_n dstrobe h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] [dpreamble] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_sequencer.vvp"] delay=10p
adriver [dpreamble] [preamble_sequencer] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
vpreamble preamble_pwl 0 pwl(0 {vdd} {preamble_fall} {vdd} {preamble_fall + 0.1n} 0)
Bpreamble preamble_logic 0 V = {sequencer} * v(preamble_sequencer) + (1 - {sequencer}) * v(preamble_pwl)
xpreamble preamble_logic 0 0 vdd_bench vdd_bench preamble sky130_fd_sc_hd__buf_2

xdut inp inn outp outn clk iref rst preamble doc_en vdd 0 hybrid_filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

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
