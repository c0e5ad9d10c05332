* Output offset under the mode sequencer's RTL after reset
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Input at mid-supply through the source resistance, with an optional offset
.param input_offset=0
vsourcep sourcep 0 {vdd/2+input_offset/2}
vsourcen sourcen 0 {vdd/2-input_offset/2}
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* Clock and reset
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vdoc_en doc_en 0 {vdd}

* Run the sequencer's RTL in Icarus with hold_cycles of 96, the strobe low and
* gain_in at code 0. The shim maps the inputs, then the outputs, in the module's
* port order, each bus with its MSB first.
* Its reset passes two flops, so preamble falls on the 99th rising clock edge.
* Keep ngspice's tolerances here. A step rejected after a d_cosim event turns
* time back, which the Icarus shim refuses.
vhigh high 0 {vdd}
vlow low 0 0
abridge [clk rst low low low low low low low low high high low low low low low] [dclk drst dstrobe g1 g0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainvert drst drst_n invert
.model invert d_inverter rise_delay=10p fall_delay=10p
asequencer [dclk drst_n dstrobe g1 g0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] [dpreamble dgain1 dgain0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_sequencer.vvp"] delay=10p
adriver [dpreamble] [preamble_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
xpreamble preamble_logic 0 0 vdd_bench vdd_bench preamble sky130_fd_sc_hd__buf_2

* Gain code 0 (12 dB) unless the run sets another
.param gain_code=0
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.include offset_measure.inc
