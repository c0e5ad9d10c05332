* Output offset after a gain step under the mode sequencer's RTL
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Input offset and training tones (1.25, 2.5 and 3.75 MHz) while preamble is
* high; 12.5 mV a tone gives 50 mV at the biquad output at 12 dB
.param input_offset=0.01
.param training=0.0125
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

* Gain control: 0 dB (code 2) from reset, then a strobe to 12 dB (code 0) at
* 0.54 us, with gain_in moving with the strobe and held from then on
.param strobe_time=540n
vstrobe strobe 0 pwl(0 0 {strobe_time} 0 {strobe_time + 0.1n} {vdd} {strobe_time + 50n} {vdd} {strobe_time + 50.1n} 0)
vgain_in1 gain_in1 0 pwl(0 {vdd} {strobe_time} {vdd} {strobe_time + 0.1n} 0)

* Preamble length: a short count of 32 for the first acquisition, which ends
* at 0.53 us, then today's 96 for the count that the strobe loads
vhold6 hold6 0 pwl(0 0 530n 0 530.1n {vdd})

* Run the sequencer's RTL in Icarus. Keep ngspice's tolerances here, since a
* step rejected after a d_cosim event turns time back, which the Icarus shim
* refuses.
vhigh high 0 {vdd}
vlow low 0 0
abridge [clk rst strobe gain_in1 low low low low low low hold6 high low low low low low]
+ [dclk drst dstrobe dg1 dg0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainvert drst drst_n invert
.model invert d_inverter rise_delay=10p fall_delay=10p
asequencer [dclk drst_n dstrobe dg1 dg0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] [dpreamble dgain1 dgain0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_sequencer.vvp"] delay=10p
adriver [dpreamble dgain1 dgain0] [preamble_logic gain1_logic gain0_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
xpreamble preamble_logic 0 0 vdd_bench vdd_bench preamble sky130_fd_sc_hd__buf_2
xgain1 gain1_logic 0 0 vdd_bench vdd_bench gain1 sky130_fd_sc_hd__buf_2
xgain0 gain0_logic 0 0 vdd_bench vdd_bench gain0 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save outp outn preamble gain1 gain0 xdut.p2
tran 1n 2.26u

* Check the sequence: the first count, then the strobe's, with the code taken
meas tran first_fall when v(preamble)=0.8 fall=1
meas tran step_rise when v(preamble)=0.8 rise=1 from=0.2u
meas tran switch_over when v(preamble)=0.8 fall=2
meas tran gain1_start find v(gain1) at=0.5u
meas tran gain1_end find v(gain1) at=2.25u
let sequence_ok = (gain1_start gt 0.8) and (gain1_end lt 0.8) and (switch_over gt 1.7u) and (switch_over lt 1.95u)
print first_fall step_rise switch_over gain1_start gain1_end sequence_ok

* Average the held output over one 0.8 us period of the tones before the
* switch-over and over 0.3 us after it
linearize outp outn preamble xdut.p2
let hold = v(xdut.p2) gt 0.8
let late = (time ge 1.95u) and (time lt 2.25u)
let early = (time ge 0.96u) and (time lt 1.76u)
let offset_mv = 1000 * mean((v(outp) - v(outn)) * hold * late) / mean(hold * late)
let offset_preamble_mv = 1000 * mean((v(outp) - v(outn)) * hold * early) / mean(hold * early)
let switch_step_mv = offset_mv - offset_preamble_mv
print offset_preamble_mv offset_mv switch_step_mv
rusage all
.endc
