* Model bench, front end in .ac with the offset canceller off and on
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

* One front end a mode, with the SC biquad's input capacitance read from its netlist
.subckt model_case sourcep sourcen outp outn preamble doc_en vdd vdd_bench vss
iref vdd_bench iref 10u
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc vss preamble doc_en vss vss vdd vss front_end
Cloadp outp vss @SC_LOAD@
Cloadn outn vss @SC_LOAD@
Rota1 ibias_ota1 vss 60k
Rota2 ibias_ota2 vss 60k
.ends model_case

xnormal_on sourcep sourcen non_p non_n low high vdd vdd_bench 0 model_case
xnormal_off sourcep sourcen noff_p noff_n low low vdd vdd_bench 0 model_case
xpreamble_on sourcep sourcen pon_p pon_n high high vdd vdd_bench 0 model_case
xpreamble_off sourcep sourcen poff_p poff_n high low vdd vdd_bench 0 model_case

.control
set num_threads=1
save non_p non_n noff_p noff_n pon_p pon_n poff_p poff_n xnormal_off.xfront.polep xnormal_off.xfront.polen

* offsets with the input at common mode
op
let fe_offset_v = v(noff_p) - v(noff_n)
let doc_offset_v = v(non_p) - v(non_n)
echo "fe_offset_v = $&fe_offset_v"
echo "doc_offset_v = $&doc_offset_v"

* responses for the fits and the loop gains
ac dec 50 100 100meg
let pole = v(xnormal_off.xfront.polep) - v(xnormal_off.xfront.polen)
let off = v(noff_p) - v(noff_n)
let normal = v(non_p) - v(non_n)
let preamble_off = v(poff_p) - v(poff_n)
let preamble = v(pon_p) - v(pon_n)
wrdata front_end.dat real(pole) imag(pole) real(off) imag(off) real(normal) imag(normal) real(preamble_off) imag(preamble_off) real(preamble) imag(preamble)
let front_end_points = length(frequency)
echo "front_end_points = $&front_end_points"
rusage time
.endc
.end
