* Input-referred noise of the continuous-time part
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Noiseless source resistance, so the figure is the filter's own
vsignal signal 0 dc 0 ac 1
vmid mid 0 {vdd/2}
Esourcep sourcep mid signal 0 0.5
Esourcen sourcen mid signal 0 -0.5
* One front end a gain code, canceller in normal mode
.subckt noise_case sourcep sourcen outp outn gain1 gain0 vdd vdd_bench low high vss
iref vdd_bench iref 10u
Rsourcep sourcep inp 100 noisy=0
Rsourcen sourcen inn 100 noisy=0
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc low low high gain1 gain0 vdd vss front_end
Cloadp outp vss 0.6p
Cloadn outn vss 0.6p
Rota1 ibias_ota1 vss 60k
Rota2 ibias_ota2 vss 60k
.ends noise_case

* codes 0 to 3: 12, 6, 0 and -6 dB
xcode0 sourcep sourcen o0p o0n low low vdd vdd_bench low high 0 noise_case
xcode1 sourcep sourcen o1p o1n low high vdd vdd_bench low high 0 noise_case
xcode2 sourcep sourcen o2p o2n high low vdd vdd_bench low high 0 noise_case
xcode3 sourcep sourcen o3p o3n high high vdd vdd_bench low high 0 noise_case

.control
set num_threads=1

* code 0 is the row
noise v(o0p,o0n) vsignal lin 1 1meg 1meg
setplot noise1
let input_nv_rthz = inoise_spectrum * 1e9
let output_nv_rthz = onoise_spectrum * 1e9
print input_nv_rthz output_nv_rthz

* the other codes, printed only
noise v(o1p,o1n) vsignal lin 1 1meg 1meg
setplot noise2
let input_nv_rthz_code1 = inoise_spectrum * 1e9
print input_nv_rthz_code1
noise v(o2p,o2n) vsignal lin 1 1meg 1meg
setplot noise3
let input_nv_rthz_code2 = inoise_spectrum * 1e9
print input_nv_rthz_code2
noise v(o3p,o3n) vsignal lin 1 1meg 1meg
setplot noise4
let input_nv_rthz_code3 = inoise_spectrum * 1e9
print input_nv_rthz_code3
.endc
