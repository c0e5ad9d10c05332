* Whole channel, response over 30 tones in normal mode
.include ../design/hybrid_filter.sp

* Supplies; the bench's own drivers sit on vdd_bench so their power is not counted
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Tones every 500 kHz from 0.5 to 15 MHz, coherent with the 80 MHz clock over the last 2 us
* Schroeder phases keep the peak near 8 tones' amplitude, inside the input swing
.param tone=0.004
vtone1 tone0 tone1 sin(0 {tone} 0.5meg 0 0 0)
vtone2 tone1 tone2 sin(0 {tone} 1meg 0 0 348)
vtone3 tone2 tone3 sin(0 {tone} 1.5meg 0 0 324)
vtone4 tone3 tone4 sin(0 {tone} 2meg 0 0 288)
vtone5 tone4 tone5 sin(0 {tone} 2.5meg 0 0 240)
vtone6 tone5 tone6 sin(0 {tone} 3meg 0 0 180)
vtone7 tone6 tone7 sin(0 {tone} 3.5meg 0 0 108)
vtone8 tone7 tone8 sin(0 {tone} 4meg 0 0 24)
vtone9 tone8 tone9 sin(0 {tone} 4.5meg 0 0 288)
vtone10 tone9 tone10 sin(0 {tone} 5meg 0 0 180)
vtone11 tone10 tone11 sin(0 {tone} 5.5meg 0 0 60)
vtone12 tone11 tone12 sin(0 {tone} 6meg 0 0 288)
vtone13 tone12 tone13 sin(0 {tone} 6.5meg 0 0 144)
vtone14 tone13 tone14 sin(0 {tone} 7meg 0 0 348)
vtone15 tone14 tone15 sin(0 {tone} 7.5meg 0 0 180)
vtone16 tone15 tone16 sin(0 {tone} 8meg 0 0 0)
vtone17 tone16 tone17 sin(0 {tone} 8.5meg 0 0 168)
vtone18 tone17 tone18 sin(0 {tone} 9meg 0 0 324)
vtone19 tone18 tone19 sin(0 {tone} 9.5meg 0 0 108)
vtone20 tone19 tone20 sin(0 {tone} 10meg 0 0 240)
vtone21 tone20 tone21 sin(0 {tone} 10.5meg 0 0 0)
vtone22 tone21 tone22 sin(0 {tone} 11meg 0 0 108)
vtone23 tone22 tone23 sin(0 {tone} 11.5meg 0 0 204)
vtone24 tone23 tone24 sin(0 {tone} 12meg 0 0 288)
vtone25 tone24 tone25 sin(0 {tone} 12.5meg 0 0 0)
vtone26 tone25 tone26 sin(0 {tone} 13meg 0 0 60)
vtone27 tone26 tone27 sin(0 {tone} 13.5meg 0 0 108)
vtone28 tone27 tone28 sin(0 {tone} 14meg 0 0 144)
vtone29 tone28 tone29 sin(0 {tone} 14.5meg 0 0 168)
vtone30 tone29 0 sin(0 {tone} 15meg 0 0 180)
Bsourcep sourcep 0 V={vdd/2 + 0.5*v(tone0)}
Bsourcen sourcen 0 V={vdd/2 - 0.5*v(tone0)}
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
wrdata response.dat v(clk) v(sourcep,sourcen) v(outp,outn)
rusage totcputime
.endc
