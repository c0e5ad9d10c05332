* Model bench, SC biquad and track-and-hold offsets with no input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u

* Tow-Thomas output at its common mode, no signal
vinput input 0 {vdd/2}

* Clock through a kit buffer and reset for the first 100 ns, as in the channel bench
vclock clock_ideal 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 6.15n 12.5n)
xclock clock_ideal 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* Sampled back end of hybrid_filter
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
Xclock clk rst p1 p2 p1b p2b p1eb p2eb vdd 0 clock_phases
Xsc input input scp scn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_ota1 ibias_ota2 vdd 0 sc_biquad
Xth scp scn outp outn p1eb vdd 0 track_hold
Xwires input input scp scn outp outn p1 p2 p1b p2b p1eb p2eb vcm vcmi 0 hybrid_filter_wires
Ropa ibias_opa 0 60k
Ropb ibias_opb 0 60k
Rdoc ibias_doc 0 60k

* ADC input, 0.5 pF per side
cadcp outp 0 0.5p
cadcn outn 0 0.5p

.control
set num_threads=1
save p1 scp scn outp outn
tran 1n @STOP@
wrdata sc_offset.dat v(p1) v(scp,scn) v(outp,outn)
rusage time
.endc
.end
