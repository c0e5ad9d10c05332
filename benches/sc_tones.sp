* SC biquad alone, two tones coherent with the clock
.include ../design/bias.sp
.include ../design/clock_phases.sp
.include ../design/track_hold.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* 1 MHz and 11 MHz, whole periods in the 1 us window from 0.5 us
.param tone=0.1
Bsourcep sourcep 0 V={vdd/2 + 0.25*tone*(sin(6.28318531e6*time) + sin(6.91150384e7*time + 0.7))}
Bsourcen sourcen 0 V={vdd/2 - 0.25*tone*(sin(6.28318531e6*time) + sin(6.91150384e7*time + 0.7))}
Rsourcep sourcep inp 10
Rsourcen sourcen inn 10

* Clock through a kit buffer, reset for the first 100 ns
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* SC biquad with its clock, bias and track-and-hold, ADC load
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
Xclock clk rst p1 p2 p1b p2b p1eb p2eb vdd 0 clock_phases
Xsc inp inn scp scn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_ota1 ibias_ota2 vdd 0 sc_biquad
Xth scp scn outp outn p1eb vdd 0 track_hold
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save clk sourcep sourcen outp outn
tran 1n 1.5u
wrdata sc_tones.dat v(clk) v(sourcep,sourcen) v(outp,outn)
rusage all
.endc
