* Front end with its bias block, fed and loaded as in the channel, with rst low and gain code 0
.subckt front_end_case sourcep sourcen outp outn preamble doc_en vdd vdd_bench vss
iref vdd_bench iref 10u
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn outp outn vcm ibias_opa ibias_opb ibias_doc vss preamble doc_en vss vss vdd vss front_end
* Stand in for the SC biquad's input capacitors and the unused bias outputs
Cloadp outp vss 0.6p
Cloadn outn vss 0.6p
Rota1 ibias_ota1 vss 60k
Rota2 ibias_ota2 vss 60k
.ends front_end_case
