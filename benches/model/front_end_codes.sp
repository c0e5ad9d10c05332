* Model bench, front end in .ac at gain codes 1 to 3 with the offset canceller off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/hybrid_filter.sp

vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Differential test source at mid-supply
vsignal signal 0 dc 0 ac 1
vmid mid 0 {vdd/2}
Esourcep sourcep mid signal 0 0.5
Esourcen sourcen mid signal 0 -0.5

* One front end a gain code, loaded as in the deck front_end
.subckt code_case sourcep sourcen outp outn gain1 gain0 vdd vdd_bench vss
iref vdd_bench iref 10u
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc vss vss vss gain1 gain0 vdd vss front_end
Cloadp outp vss @SC_LOAD@
Cloadn outn vss @SC_LOAD@
Rota1 ibias_ota1 vss 60k
Rota2 ibias_ota2 vss 60k
.ends code_case

* Codes 1, 2 and 3 (6, 0 and -6 dB) in normal mode
xcode1 sourcep sourcen code1_p code1_n low high vdd vdd_bench 0 code_case
xcode2 sourcep sourcen code2_p code2_n high low vdd vdd_bench 0 code_case
xcode3 sourcep sourcen code3_p code3_n high high vdd vdd_bench 0 code_case

.control
set num_threads=1
save code1_p code1_n code2_p code2_n code3_p code3_n

ac dec 50 100 100meg
let code1 = v(code1_p) - v(code1_n)
let code2 = v(code2_p) - v(code2_n)
let code3 = v(code3_p) - v(code3_n)
wrdata front_end_codes.dat real(code1) imag(code1) real(code2) imag(code2) real(code3) imag(code3)
let front_end_codes_points = length(frequency)
echo "front_end_codes_points = $&front_end_codes_points"
rusage time
.endc
.end
