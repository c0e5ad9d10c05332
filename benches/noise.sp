* Input-referred noise of the continuous-time part
.include ../design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
iref vdd_bench iref 10u
vlow low 0 0
vhigh high 0 {vdd}

* Noiseless source resistance, so the figure is the filter's own
vsignal signal 0 dc 0 ac 1
vmid mid 0 {vdd/2}
Esourcep sourcep mid signal 0 0.5
Esourcen sourcen mid signal 0 -0.5
Rsourcep sourcep inp 100 noisy=0
Rsourcen sourcen inn 100 noisy=0

Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd 0 bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc low low high 0 0 vdd 0 front_end
Cloadp outp 0 0.6p
Cloadn outn 0 0.6p
Rota1 ibias_ota1 0 60k
Rota2 ibias_ota2 0 60k

.control
set num_threads=1
noise v(outp,outn) vsignal lin 1 1meg 1meg
setplot noise1
let input_nv_rthz = inoise_spectrum * 1e9
let output_nv_rthz = onoise_spectrum * 1e9
print input_nv_rthz output_nv_rthz
.endc
