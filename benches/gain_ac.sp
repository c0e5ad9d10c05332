* Gain step, .ac of the continuous-time part at each gain code
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Differential test source at mid-supply
vsignal signal 0 dc 0 ac 1
vmid mid 0 {vdd/2}
Esourcep sourcep mid signal 0 0.5
Esourcen sourcen mid signal 0 -0.5

* One front end a code, canceller off
* The SC biquad's input is C1 and C2 (13 MIM units a side), so it follows the
* corner, and 147 fF of extracted wiring at tt, held fixed.
.subckt gain_case sourcep sourcen outp outn gain1 gain0 vdd vdd_bench vss
iref vdd_bench iref 10u
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc vss vss vss gain1 gain0 vdd vss front_end
XCloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=13
XCloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=13
Cwirep outp vss 147f
Cwiren outn vss 147f
Rota1 ibias_ota1 vss 60k
Rota2 ibias_ota2 vss 60k
.ends gain_case

* codes 0 to 3: 12, 6, 0 and -6 dB
xcode0 sourcep sourcen c0p c0n low low vdd vdd_bench 0 gain_case
xcode1 sourcep sourcen c1p c1n low high vdd vdd_bench 0 gain_case
xcode2 sourcep sourcen c2p c2n high low vdd vdd_bench 0 gain_case
xcode3 sourcep sourcen c3p c3n high high vdd vdd_bench 0 gain_case

.control
set num_threads=1
save c0p c0n c1p c1n c2p c2n c3p c3n

* responses for the fits
ac dec 50 100 100meg
let code0 = v(c0p) - v(c0n)
let code1 = v(c1p) - v(c1n)
let code2 = v(c2p) - v(c2n)
let code3 = v(c3p) - v(c3n)
wrdata gain_ac.dat real(code0) imag(code0) real(code1) imag(code1) real(code2) imag(code2) real(code3) imag(code3)
let gain_ac_points = length(frequency)
echo "gain_ac_points = $&gain_ac_points"
rusage time
.endc
.end
