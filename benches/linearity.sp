* Whole channel, two in-band tones at full scale
.include ../design/hybrid_filter.sp

* Supplies; the bench's own drivers sit on vdd_bench so their power is not counted
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Tones at 1.5 and 2 MHz on 500 kHz bins, coherent with the 80 MHz clock over the last 2 us
* 62.5 mV differential peak each gives 0.25 V peak each and 1 V peak-to-peak together at the output
.param tone=0.0625
Bsourcep sourcep 0 V={vdd/2 + 0.5*tone*(sin(9.42477796e6*time) + sin(1.25663706e7*time + 0.7))}
Bsourcen sourcen 0 V={vdd/2 - 0.5*tone*(sin(9.42477796e6*time) + sin(1.25663706e7*time + 0.7))}
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

* Clock through a kit buffer, reset for the first 100 ns, normal mode
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vpreamble preamble 0 0
vdoc_en doc_en 0 {vdd}

* Gain code 0 (12 dB) unless the run sets another
.param gain_code=0
vgain1 gain1 0 {vdd*floor(gain_code/2)}
vgain0 gain0 0 {vdd*(gain_code-2*floor(gain_code/2))}

xdut inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd 0 hybrid_filter

* ADC input, 0.5 pF per side
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save clk sourcep sourcen outp outn
tran 1n 3.2u
wrdata linearity.dat v(clk) v(sourcep,sourcen) v(outp,outn)
rusage all
.endc
