* OTA settling in the clock generator's own window, both phases
.include ../design/hybrid_filter.sp
.options reltol=1e-4

* stretch selects the phase held long: 1 for p1, 2 for p2
.param stretch = 1
.param period = 12.5n
.param high = 6.15n
.param stretch_start = {100n + 30*period + 1n}
.param stretch_length = {3*period}
.param amplitude = 0.5
.param tone = 3.75e6

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Clock with one phase held for three periods; the hold starts and ends
* 1 ns after an edge of the level it holds, so the clock has no glitch
vpulse pulse 0 pulse(0 {vdd} 0.2n 0.1n 0.1n {high} {period})
Bclock clock_ideal 0 V = (time > stretch_start - (stretch == 2 ? high : 0) && time < stretch_start - (stretch == 2 ? high : 0) + stretch_length) ? (stretch == 1 ? v(vdd_bench) : 0) : v(pulse)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* Sampled tone, stepped 1 ns after each falling clock edge and frozen from
* one period before the held phase, so the held phase ends at a final value
.func sample(t) {amplitude/2 * sin(6.28318531*tone*(floor((min(t, stretch_start - period) - high - 1.2n)/period)*period))}
Bsourcep sourcep 0 V = v(vdd_bench)/2 + sample(time)
Bsourcen sourcen 0 V = v(vdd_bench)/2 - sample(time)
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

* SC biquad with its clock, bias, track-and-hold and ADC load
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
Xclock clk rst p1 p2 p1b p2b p1eb p2eb vdd 0 clock_phases
Xsc inp inn scp scn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_ota1 ibias_ota2 vdd 0 sc_biquad
Xth scp scn outp outn p1eb vdd 0 track_hold
Xwires inp inn scp scn outp outn p1 p2 p1b p2b p1eb p2eb vcm vcmi 0 hybrid_filter_wires
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save p1 p2 p1eb p2eb xsc.v1p xsc.v1n scp scn
let stop = 100n + 36*12.5n

* Run with p1 held, then with p2 held
tran 0.02n $&stop 80n
wrdata settle_1.dat v(p1) v(p2) v(p1eb) v(p2eb) v(xsc.v1p,xsc.v1n) v(scp,scn)
alterparam stretch = 2
reset
tran 0.02n $&stop 80n
wrdata settle_2.dat v(p1) v(p2) v(p1eb) v(p2eb) v(xsc.v1p,xsc.v1n) v(scp,scn)
rusage all
.endc
