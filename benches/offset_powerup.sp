* Canceller offset after power-up under the mode sequencer's RTL
.include ../design/hybrid_filter.sp

* Supply ramp; reset held until 0.5 us after vdd reaches 90%, as a power-on reset would
vdd vdd 0 pwl(0 0 1u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 1u {vdd})
iref vdd_bench iref 10u
vrst rst 0 pwl(0 0 1u {vdd} 1.4u {vdd} 1.4001u 0)
Bdoc_en doc_en 0 V = v(vdd_bench)

* Input at mid-supply through the source resistance, 10 mV apart
.param input_offset=0.01
Bsourcep sourcep 0 V = v(vdd_bench) / 2 + {input_offset/2}
Bsourcen sourcen 0 V = v(vdd_bench) / 2 - {input_offset/2}
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* Run the sequencer's RTL in Icarus with hold_cycles of 96, the strobe low and
* gain_in at code 0. Its reset passes two flops, so preamble falls near 2.63 us.
* Its outputs move 1 ns after the clock edge, apart from the edge's own step:
* with 10 ps, a step that held both was rejected at the switch-over, and the
* Icarus shim refuses the turn back in time that follows.
vhigh high 0 {vdd}
vlow low 0 0
abridge [clk rst low low low low low low low low high high low low low low low] [dclk drst dstrobe g1 g0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ainvert drst drst_n invert
.model invert d_inverter rise_delay=10p fall_delay=10p
asequencer [dclk drst_n dstrobe g1 g0 h11 h10 h9 h8 h7 h6 h5 h4 h3 h2 h1 h0] [dpreamble dgain1 dgain0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mode_sequencer.vvp"] delay=1n
adriver [dpreamble dgain1 dgain0] [preamble_logic gain1_logic gain0_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
xpreamble preamble_logic 0 0 vdd_bench vdd_bench preamble sky130_fd_sc_hd__buf_2
xgain1 gain1_logic 0 0 vdd_bench vdd_bench gain1 sky130_fd_sc_hd__buf_2
xgain0 gain0_logic 0 0 vdd_bench vdd_bench gain0 sky130_fd_sc_hd__buf_2

* Bias block and front end as hybrid_filter places them
xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
xfront inp inn ttp ttn vcm ibias_opa ibias_opb ibias_doc rst preamble doc_en gain1 gain0 vdd 0 front_end

* Stand in for the SC biquad's input capacitors and the unused bias outputs
cloadp ttp 0 0.6p
cloadn ttn 0 0.6p
rota1 ibias_ota1 0 60k
rota2 ibias_ota2 0 60k

.control
set num_threads=1
save ttp ttn preamble
tran 1n 3.3u

* Read the offset at the canceller's sense point from 0.3 to 0.6 us after the switch-over
meas tran switch_over when v(preamble)=0.8 fall=1
if switch_over gt 2.5e-6 and switch_over lt 2.8e-6
  let sequence_ok = 1
else
  let sequence_ok = 0
end
let switch_over_us = switch_over * 1e6
print switch_over_us sequence_ok
set switch_time = "$&switch_over"
linearize ttp ttn
let window = (time ge $switch_time + 0.3e-6) and (time lt $switch_time + 0.6e-6)
let offset_mv = 1000 * mean((v(ttp) - v(ttn)) * window) / mean(window)
print offset_mv
rusage all
.endc
