* Model bench, whole channel at transistor level, multitone transient in normal mode
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/hybrid_filter.sp

* Supplies; the bench's own drivers sit on vdd_bench
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* The channel bench's tones on 500 kHz bins, coherent with the 80 MHz clock over 2 us.
* The model bench scales the tone by 4 over the code's nominal gain (0.02 V at
* code 0, 0.16 V at code 3 for -6 dB), so every code drives the output to the
* same level.
.param tone=@TONE@
Bsourcep sourcep 0 V={vdd/2 + 0.5*tone*(sin(6.28318531e6*time) + sin(2.19911486e7*time + 0.7) + sin(2.51327412e7*time + 1.4)
+ + sin(2.82743339e7*time + 2.1) + sin(3.14159265e7*time + 2.8) + sin(6.91150384e7*time + 3.5))}
Bsourcen sourcen 0 V={vdd/2 - 0.5*tone*(sin(6.28318531e6*time) + sin(2.19911486e7*time + 0.7) + sin(2.51327412e7*time + 1.4)
+ + sin(2.82743339e7*time + 2.1) + sin(3.14159265e7*time + 2.8) + sin(6.91150384e7*time + 3.5))}
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

* Clock through a kit buffer, reset for the first 100 ns, normal mode
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vpreamble preamble 0 0
vdoc_en doc_en 0 {vdd}

* Gain code from the model bench, 0 for 12 dB and 3 for -6 dB
.param gain_code=@GAIN_CODE@
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter

* ADC input, 0.5 pF per side
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save clk sourcep sourcen outp outn
tran 1n @STOP@
wrdata @RECORD@ v(clk) v(sourcep,sourcen) v(outp,outn)
rusage time
.endc
.end
