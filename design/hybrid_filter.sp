* Hybrid channel-select filter, top level
.include towthomas_biquad.sp
.include wire_loads.sp
.include wire_loads_towthomas.sp
.include wire_loads_doc.sp

* Continuous-time front end with the offset canceller around the biquad
.subckt front_end inp inn outp outn vcm ibias_opa ibias_opb ibias_doc rst preamble doc_en gain1 gain0 vdd vss
Xpole inp inn polep polen vdd vss passive_pole
Xtt polep polen outp outn vcm ibias_opa ibias_opb dinp dinn gain1 gain0 vdd vss towthomas_biquad
Xdoc outp outn dinp dinn preamble doc_en rst ibias_doc vcm vdd vss offset_canceller
Xwires polep polen vss front_end_wires
.ends front_end

.subckt hybrid_filter inp inn outp outn clk iref rst preamble doc_en gain1 gain0 vdd vss
Xbias iref vcm vcmi ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vdd vss bias
Xfront inp inn ttp ttn vcm ibias_opa ibias_opb ibias_doc rst preamble doc_en gain1 gain0 vdd vss front_end

* Sampled back end
Xclock clk rst p1 p2 p1b p2b p1eb p2eb vdd vss clock_phases
Xsc ttp ttn scp scn p1 p2 p1b p2b p1eb p2eb rst vcm vcmi ibias_ota1 ibias_ota2 vdd vss sc_biquad
Xth scp scn outp outn p1eb vdd vss track_hold

Xwires ttp ttn scp scn outp outn p1 p2 p1b p2b p1eb p2eb vcm vcmi vss hybrid_filter_wires
Xdoc_wires preamble doc_en rst iref ibias_opa ibias_opb ibias_ota1 ibias_ota2 ibias_doc vss doc_wires
.ends hybrid_filter
