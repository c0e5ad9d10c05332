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

* Preamble for 96 cycles (1.2 us) after reset, falling on the 97th rising
* clock edge. A PWL source stands in for the mode sequencer, because any
* XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit,
* which more than doubles the CPU time. offset_sequencer.sp runs the RTL.
.param preamble_fall={100.2n + 96*12.5n + 0.3n}
vpreamble preamble_logic 0 pwl(0 {vdd} {preamble_fall} {vdd} {preamble_fall + 0.1n} 0)
xpreamble preamble_logic 0 0 vdd_bench vdd_bench preamble sky130_fd_sc_hd__buf_2

* Gain code 0 (12 dB) unless the run sets another
.param gain_code=0
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.include offset_measure.inc
