* Whole channel, two blockers whose third-order product falls in band
.include ../design/hybrid_filter.sp

* Supplies; the bench's own drivers sit on vdd_bench so their power is not counted
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Blockers at 11 and 20 MHz, 62.5 mV differential peak each, product 2*11 - 20 = 2 MHz
* Pilots of 5 mV at 1.5 and 2.5 MHz give the gain at 2 MHz, where a pilot would hide the product.
* No product of third order falls on 2 MHz from them.
.param blocker=0.0625
.param pilot=0.005
Bsourcep sourcep 0 V={vdd/2 + 0.5*blocker*(sin(6.91150384e7*time) + sin(1.25663706e8*time + 0.7))
+ + 0.5*pilot*(sin(9.42477796e6*time + 1.4) + sin(1.57079633e7*time + 2.1))}
Bsourcen sourcen 0 V={vdd/2 - 0.5*blocker*(sin(6.91150384e7*time) + sin(1.25663706e8*time + 0.7))
+ - 0.5*pilot*(sin(9.42477796e6*time + 1.4) + sin(1.57079633e7*time + 2.1))}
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
wrdata linearity_blockers.dat v(clk) v(sourcep,sourcen) v(outp,outn)
rusage all
.endc
